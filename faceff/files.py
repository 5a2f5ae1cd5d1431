# =============================================================================
# faceff/files.py  whole-file writes through a temporary file
# =============================================================================
import os
import tempfile
from pathlib import Path


def replace_text(path, text):
    """Write text to path through a temporary file in the same folder."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
