import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the benches' scripts run by path and import their shared reader from their
# own folder, which python puts first on the path only for a script
sys.path.insert(0, str(ROOT / "benches" / "pga"))


@pytest.fixture
def tree(tmp_path):
    """A project root whose signoff, blocks and benches are the repository's."""
    for folder in ("signoff", "blocks", "benches"):
        (tmp_path / folder).symlink_to(ROOT / folder)
    return tmp_path
