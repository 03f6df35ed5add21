from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
PREFIX = "segora:miss:"


def listed_misses():
    """{test node id: reason} of the rows segora:miss:tests/FILE::TEST in signoff/pending."""
    misses = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(PREFIX) and "::" in words[0]:
            misses[words[0].removeprefix(PREFIX)] = words[1].strip() if len(words) > 1 else ""
    return misses


def pytest_collection_modifyitems(config, items):
    # a listed miss still runs; strict, so that a miss which starts to pass fails until its row is removed
    # only its assertion may fail it, so that a crash, a pytest.fail or a fixture error is never taken for the miss
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError,
                                              reason=f"listed in signoff/pending: {misses[item.nodeid]}"))


@pytest.fixture
def listed_miss(request):
    """Reason of the row in signoff/pending that lists this test, or None."""
    return listed_misses().get(request.node.nodeid)
