# =============================================================================
# tests/ngspice_processes.py  ngspice processes found under a folder
# =============================================================================
import os
from pathlib import Path


def ngspice_in(folder):
    """Process ids of ngspice runs whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")[0]
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if command.endswith(b"ngspice") and cwd.startswith(str(folder)):
            found.append(int(entry.name))
    return found
