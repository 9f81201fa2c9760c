import os
import tempfile
from pathlib import Path

import klayout.db as kdb


def replace(path, write):
    """Run write(name) on a temporary name beside path, then rename it to path; a failure leaves path as it was."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(handle)
    try:
        write(temporary)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def write_gds(layout, path):
    """Write layout to path through a temporary name. No timestamps, so the same layout gives the same bytes."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "bac"
    return replace(path, lambda name: layout.write(name, options))


def write_text(path, text):
    return replace(path, lambda name: Path(name).write_text(text))
