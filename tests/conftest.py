import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def _load_cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def cases():
    return _load_cases()


@pytest.fixture(scope="session")
def case_dir():
    return CASES
