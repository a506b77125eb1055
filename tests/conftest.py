import re
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed_misses():
    """Test ids that signoff/pending lists as haultrim:tests:ID, with their reasons."""
    misses = {}
    for line in PENDING.read_text().splitlines():
        match = re.match(r"haultrim:tests:(\S+)\s+(.+)", line.strip())
        if match:
            misses[match[1]] = match[2]
    return misses


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    collected = {item.nodeid for item in items}
    files = {nodeid.split("::")[0] for nodeid in collected}

    # a listed miss whose test is gone must not stand silently
    stale = [nodeid for nodeid in misses if nodeid.split("::")[0] in files and nodeid not in collected]
    if stale:
        raise pytest.UsageError(f"signoff/pending lists tests that do not exist: {', '.join(stale)}")

    for item in items:
        reason = misses.get(item.nodeid)
        if reason:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {reason}", strict=True))
