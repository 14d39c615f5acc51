"""Shared test set-up: the repository root and the build tree of the default variant."""

from __future__ import annotations

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "branch"


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def build() -> Path:
    """The flow's build folder; a flow test whose input is missing fails, it never skips."""
    return BUILD
