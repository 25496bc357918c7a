"""Files that are never seen half written: each goes to a temporary file beside it and is renamed into place."""

import csv
import errno
import io
import os
from pathlib import Path

ATTEMPTS = 100


def stage(path, data):
    """Write data to a new temporary file beside path and return the temporary file's path.

    The file is created with mode 0666 less the umask, as an ordinary file would be, and is removed
    again when the write fails or is interrupted.
    """
    path = Path(path)
    for _ in range(ATTEMPTS):
        temporary = path.with_name(f".{path.name}.{os.urandom(4).hex()}")
        try:
            stream = open(temporary, "xb")
        except FileExistsError:
            continue
        try:
            with stream:
                stream.write(data.encode() if isinstance(data, str) else data)
        except BaseException:
            temporary.unlink(missing_ok=True)
            raise
        return temporary
    raise FileExistsError(f"no free temporary name beside {path}")


def write(path, data):
    """Replace path with data in one rename."""
    temporary = stage(path, data)
    try:
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return Path(path)


def probe(folder):
    """Create folder if needed and check that a file can be written in it; raises OSError."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise NotADirectoryError(errno.ENOTDIR, os.strerror(errno.ENOTDIR), str(folder))
    folder.mkdir(parents=True, exist_ok=True)
    stage(folder / "probe", b"").unlink()


def reason(error):
    return error.strerror or str(error)


def csv_text(comment, columns, rows):
    """A table as CSV text under one comment line, each row a dict by column."""
    stream = io.StringIO()
    stream.write(f"# {comment}\n")
    writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return stream.getvalue()
