"""Sizing, netlists and layout of the haultrim comparator and trim loop."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
