"""Sizing and layout of the 1.2 V sensor front end on IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
