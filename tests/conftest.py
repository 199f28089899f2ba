import os

import pytest


@pytest.fixture(autouse=True, scope="session")
def _pdk():
    if not os.environ.get("PDK_ROOT"):
        pytest.exit("PDK_ROOT is not set: the tests simulate with the SKY130 kit", returncode=2)
