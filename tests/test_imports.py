import importlib
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))


# A package that make model or make datasheet needs and the set-up did not install fails here, not in a user's run.
@pytest.mark.parametrize("module", ["model.report", "model.bench", "datasheet_plots", "measure"])
def test_module_imports(module):
    importlib.import_module(module)
