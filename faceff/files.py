# =============================================================================
# faceff/files.py  whole-file writes through a temporary file
# =============================================================================
import os
import secrets
from pathlib import Path


def replace_text(path, text, encoding=None):
    """Write text to path through a temporary file in the same folder."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{secrets.token_hex(6)}.tmp")

    # Created with 0o666 so the umask alone sets the mode, as for any other
    # file the user writes.
    descriptor = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(descriptor, "w", encoding=encoding) as out:
            out.write(text)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path
