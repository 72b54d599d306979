import shutil
from pathlib import Path

import pytest

from etchloop import build

ROOT = Path(__file__).resolve().parents[1]
# the hand-written stand-in for the characteriser's tt file
LIBERTY_CASE = ROOT / "tests" / "cases" / "liberty" / "nokit_hv__tt_025C_3v30.lib"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A project root in which every cell is drawn from the committed sizes and modelled with the Liberty case."""
    root = tmp_path_factory.mktemp("library")
    (root / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "sizes.toml", root / "cells" / "sizes.toml")
    build.build(root)
    build.models(root, liberty=LIBERTY_CASE)
    return root


@pytest.fixture(scope="session")
def listed(tmp_path_factory):
    """A project root in which every cell is drawn at the sizes of tests/cases/listed, which the contact and tap tests' figures come from."""
    root = tmp_path_factory.mktemp("listed")
    (root / "cells").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "listed" / "sizes.toml", root / "cells" / "sizes.toml")
    build.build(root)
    return root
