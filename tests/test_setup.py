import sys
import tomllib
from importlib import metadata
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_tests_run_in_the_environment_of_the_clone():
    assert Path(sys.prefix).resolve() == (ROOT / ".venv").resolve()


def test_klayout_is_the_pinned_release_in_the_same_environment():
    import klayout.db

    requirements = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["dependencies"]
    pins = [line.split("==")[1] for line in requirements if line.startswith("klayout==")]
    assert len(pins) == 1
    assert metadata.version("klayout") == pins[0]
    assert Path(klayout.db.__file__).resolve().is_relative_to(Path(sys.prefix).resolve())
