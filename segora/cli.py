import argparse
import importlib
import sys

from .errors import SegoraError

COMMANDS = {
    "spec": "segora.spec",
    "render": "segora.render",
    "layout": "segora.layout",
    "coverage": "segora.coverage",
    "size": "segora.size",
    "tables": "segora.gmid",
    "mismatch": "segora.mismatch",
    "benchmark": "segora.benchmark",
    "report": "segora.report",
    "study": "segora.study",
    "parasitics": "segora.parasitics",
    "junctions": "segora.junction",
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="segora")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, module in COMMANDS.items():
        importlib.import_module(module).add_arguments(commands.add_parser(name))
    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except SegoraError as error:
        print(f"segora {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
