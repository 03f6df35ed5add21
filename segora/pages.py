import difflib
import sys
from pathlib import Path

from .errors import SegoraError


def differences(path, text):
    """Unified diff from the committed page at path to the text just built; empty when they are the same."""
    path = Path(path)
    if not path.is_file():
        raise SegoraError(f"{path}: no committed page to compare with")
    try:
        committed = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SegoraError(f"{path}: unreadable committed page ({error})") from None
    return list(difflib.unified_diff(committed.splitlines(keepends=True), text.splitlines(keepends=True),
                                     fromfile=f"{path} (committed)", tofile=f"{path} (built from this sign-off)"))


def settle(path, text, check):
    """Write the page, or with check compare it with the committed one and print the difference.

    Returns True when the page was written or is the same as the committed one."""
    path = Path(path)
    if not check:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
        return True

    diff = differences(path, text)
    if not diff:
        print(f"{path}: the same as the page built from this sign-off")
        return True
    sys.stdout.writelines(line if line.endswith("\n") else line + "\n" for line in diff)
    print(f"{path}: differs from the page built from this sign-off")
    return False
