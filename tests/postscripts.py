"""Helpers for the tests of the benches' post scripts."""

import re


def figures(result):
    """Figures that a post script printed as NAME = VALUE lines."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def garble_line(path, number, text):
    """Replace line number (from 0) of a text file."""
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def assert_fails(result, name):
    """Check that a post script failed with one line on stderr and printed no figure."""
    print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert not figures(result), result.stdout
