class SegoraError(Exception):
    """An input or a run that a command cannot use. The message says which file or folder, and why."""
