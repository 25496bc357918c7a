"""The core time and simulator runs of one bench of signoff, which CI's budget table reads back."""

import json
import math
import resource
from pathlib import Path

from . import files

NAME = "usage.json"


class UsageError(Exception):
    pass


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def _seconds(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def record(folder, runs):
    """Write the user and system seconds of this process and its children, and the simulator runs, to folder.

    A child counts only once it has been waited for, so call this after every worker and simulator has ended.
    """
    if not _count(runs):
        raise UsageError(f"runs must be a whole number of simulator runs, not {runs!r}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    usage = {
        "user": own.ru_utime + children.ru_utime,
        "system": own.ru_stime + children.ru_stime,
        "runs": runs,
    }
    path = Path(folder) / NAME
    try:
        files.write(path, json.dumps(usage) + "\n")
    except OSError as error:
        raise UsageError(f"cannot write {path}: {files.reason(error)}") from None
    return path


def read(path):
    """The user and system seconds and the simulator runs of one record, as a dict."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise UsageError(f"no usage record {path}") from None
    except OSError as error:
        raise UsageError(f"cannot read {path}: {files.reason(error)}") from None
    except ValueError:
        raise UsageError(f"garbled usage record {path}: not text") from None
    try:
        usage = json.loads(text)
    except ValueError:
        raise UsageError(f"garbled usage record {path}: not JSON") from None
    if not isinstance(usage, dict) or sorted(usage) != ["runs", "system", "user"]:
        raise UsageError(f"garbled usage record {path}: it must hold user, system and runs, and nothing else")
    if not (_seconds(usage["user"]) and _seconds(usage["system"])):
        raise UsageError(f"garbled usage record {path}: user and system must be seconds, not negative")
    if not _count(usage["runs"]):
        raise UsageError(f"garbled usage record {path}: runs must be a whole number, not negative")
    return usage
