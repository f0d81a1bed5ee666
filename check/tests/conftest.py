# Shared test setup

import sys
from pathlib import Path

import pytest

CHECK = Path(__file__).resolve().parents[1]
PROJECT = CHECK.parent
CASES = PROJECT / "tests" / "cases" / "check"
sys.path.insert(0, str(CHECK))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def project():
    return PROJECT
