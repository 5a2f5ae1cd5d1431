# =============================================================================
# faceff/files.py  whole-file writes through temporary files
# =============================================================================
import json
import os
import secrets
from pathlib import Path

from faceff.errors import FaceffError


def temporary_name(path):
    """A fresh hidden name beside path."""
    path = Path(path)
    return path.with_name(f".{path.name}.{secrets.token_hex(6)}.tmp")


def write_new(temporary, text, encoding=None, target=None):
    """Write text to a file that must not exist yet; a failed write leaves no file.

    An OSError names target, the file the user asked for, in place of the temporary.
    """
    try:
        # Created with 0o666 so the umask alone sets the mode, as for any other
        # file the user writes.
        descriptor = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
        try:
            with os.fdopen(descriptor, "w", encoding=encoding) as out:
                out.write(text)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
    except OSError as error:
        if target is None:
            raise
        raise OSError(error.errno, error.strerror, str(target)) from None


def read_json(path, error=FaceffError):
    """A JSON object from a file; a missing, unreadable or other file raises error."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path} is missing") from None
    except (OSError, UnicodeError, ValueError) as reason:
        raise error(f"{path}: cannot read ({reason})") from None
    if not isinstance(found, dict):
        raise error(f"{path}: not a JSON object")
    return found


def replace_text(path, text, encoding=None):
    """Write text to path through a temporary file in the same folder."""
    path = Path(path)
    temporary = temporary_name(path)
    write_new(temporary, text, encoding, target=path)
    try:
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


# -----------------------------------------------------------------------------
# Outputs of one command
# -----------------------------------------------------------------------------
class Outputs:
    """Files that replace their targets together, when the block ends without an error.

    Each file is written at once to a temporary beside its target. An exception
    in the block, Ctrl-C included, removes every temporary and leaves the old
    files as they were.
    """

    def __init__(self):
        self._staged = {}

    def __enter__(self):
        return self

    def path(self, target):
        """Temporary for a writer of its own; it must exist when the block ends."""
        target = Path(target)
        if target in self._staged:
            self._staged.pop(target).unlink(missing_ok=True)
        self._staged[target] = temporary_name(target)
        return self._staged[target]

    def write(self, target, text, encoding=None):
        write_new(self.path(target), text, encoding, target=target)
        return Path(target)

    def discard(self):
        for temporary in self._staged.values():
            temporary.unlink(missing_ok=True)
        self._staged.clear()

    def __exit__(self, kind, error, trace):
        if kind is not None:
            self.discard()
            return False

        # every file is checked before the first is replaced
        try:
            for target, temporary in self._staged.items():
                if not temporary.is_file():
                    raise FaceffError(f"{target} was not written")
                if target.is_dir():
                    raise FaceffError(f"{target} is a folder, not a file")
            for target, temporary in self._staged.items():
                os.replace(temporary, target)
        finally:
            self.discard()
        return False


def write_report(path, text, summary):
    """A Markdown report and its JSON summary beside it, put in place together."""
    path = Path(path)
    with Outputs() as outputs:
        outputs.write(path, text)
        outputs.write(path.with_suffix(".json"), json.dumps(summary, indent=1) + "\n")
    return path
