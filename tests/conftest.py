import shutil
from pathlib import Path

import pytest

from etchloop import build

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A project root in which every cell of the library is drawn from the committed sizes."""
    root = tmp_path_factory.mktemp("library")
    (root / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "sizes.toml", root / "cells" / "sizes.toml")
    build.build(root)
    return root
