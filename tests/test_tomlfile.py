"""TOML reading tests"""
import pytest

from jibeline import tomlfile


class ReadError(Exception):
    pass


def test_table_is_read(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text('name = "plan"\n[wire]\nlength_mm = 2.0\n')
    assert tomlfile.read(path, ReadError, "the plan is missing") == {"name": "plan", "wire": {"length_mm": 2.0}}


def test_missing_file_fails_with_its_words(tmp_path):
    with pytest.raises(ReadError, match="none.toml: the plan is missing; run make plan first"):
        tomlfile.read(tmp_path / "none.toml", ReadError, "the plan is missing; run make plan first")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("name = \n")
    with pytest.raises(ReadError, match="garbled.toml: "):
        tomlfile.read(path, ReadError, "the plan is missing")
