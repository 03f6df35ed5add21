import importlib

from ..errors import SegoraError


def design(block):
    """The module of segora.blocks that holds a block's knobs, sizing procedure, budgets and predictions."""
    if not block.isidentifier():
        raise SegoraError(f"blocks/{block}: not a block name")
    try:
        return importlib.import_module(f"{__name__}.{block}")
    except ModuleNotFoundError as error:
        if error.name != f"{__name__}.{block}":
            raise
        raise SegoraError(f"segora/blocks/{block}.py: no design module for block {block}") from None
