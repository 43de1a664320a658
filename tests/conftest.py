import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    """Tests run from the project's root, where the description and limits files lie."""
    monkeypatch.chdir(ROOT)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    return ROOT
