from pathlib import Path

import pytest

from bocage_gmid import pending

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice (select with -m ngspice)")
    config.addinivalue_line("markers", "listed_miss(key): a case that fails while signoff/pending lists key")


# A case marked listed_miss runs as a strict xfail while its row stands, so it is still run and printed, and it
# fails the suite once it passes (the row must then go) or once the row is gone while it still fails.
def pytest_collection_modifyitems(config, items):
    marked = [item for item in items if item.get_closest_marker("listed_miss")]
    if not marked:
        return
    rows = pending.read_pending(PENDING)
    for item in marked:
        key = item.get_closest_marker("listed_miss").args[0]
        if key in rows:
            item.add_marker(pytest.mark.xfail(reason=f"{key}: {rows[key]}", strict=True))
