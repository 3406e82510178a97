import tomllib

import pytest

from tiles.checks.pending import has_layout, rows, stale_wildcards

from conftest import CASES, ROOT

PENDING = (CASES / "pending").read_text()
WITH = CASES / "with_layout.toml"
WITHOUT = CASES / "without_layout.toml"


# CASES

def test_rows_skip_blank_and_comment_lines():
    assert rows("\n# note\n" + PENDING)[:3] == ["with_layout:*", "without_layout:*", "with_layout:spec:gain"]


def test_wildcard_with_layout_reported():
    assert stale_wildcards(PENDING, [WITH, WITHOUT]) == ["with_layout:*"]


def test_wildcard_without_layout_kept():
    assert stale_wildcards(PENDING, [WITHOUT]) == []


def test_narrowed_row_kept():
    narrowed = "\n".join(line for line in PENDING.splitlines() if not line.startswith("with_layout:*"))
    assert "with_layout:spec:gain" in narrowed
    assert stale_wildcards(narrowed, [WITH]) == []


def test_name_key_over_file_name(tmp_path):
    config = tmp_path / "renamed.toml"
    config.write_text('name = "with_layout"\n' + WITH.read_text())
    assert stale_wildcards(PENDING, [config]) == ["with_layout:*"]


@pytest.mark.parametrize("config, expected", [
    ({"library": {"layout": "build/gds/{cell}.gds", "cells": ["a"]}}, True),
    ({"library": {"layout": "build/gds/{cell}.gds", "cells": []}}, False),
    ({"library": {"layout": "", "cells": ["a"]}}, False),
    ({"cell": [{"name": "a", "layout": ""}, {"name": "b", "layout": "b.gds"}]}, True),
    ({"cell": [{"name": "a", "layout": ""}]}, False),
    ({}, False),
], ids=["library", "no_cells", "empty_layout", "one_cell", "no_cell_layout", "empty"])
def test_has_layout(config, expected):
    assert has_layout(config) is expected


# UNREADABLE INPUT

def test_garbled_pending_line():
    with pytest.raises(ValueError, match="line 6"):
        rows(PENDING + "with_layout  the key lost its colon\n")


def test_garbled_configuration(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text("[library\nlayout = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        stale_wildcards(PENDING, [config])


def test_missing_configuration(tmp_path):
    with pytest.raises(FileNotFoundError):
        stale_wildcards(PENDING, [tmp_path / "absent.toml"])


# PROJECT TREE

def test_signoff_has_no_stale_wildcard():
    signoff = ROOT / "signoff"
    configs = [path for path in sorted(signoff.glob("*.toml")) if not path.name.endswith(".limits.toml")]
    assert configs
    assert stale_wildcards((signoff / "pending").read_text(), configs) == []
