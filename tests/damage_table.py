"""Rows (damage, cell, caught by) that the damage tests add; tests/conftest.py writes them
to build/damage/table.md at the end of the session."""
TABLE: list[tuple[str, str, str]] = []
