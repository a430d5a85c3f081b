"""Shared readers and the writer"""

import pytest

from bridgesizer.errors import DesignError
from bridgesizer.files import read_json, read_toml, write_text


def test_write_text_replaces_whole_file(tmp_path):
    print("files: a write replaces the file and leaves no temporary")
    path = tmp_path / "out" / "table.csv"
    write_text(path, "old\n")
    write_text(path, "new\n")
    assert path.read_text() == "new\n"
    assert sorted(item.name for item in path.parent.iterdir()) == ["table.csv"]


def test_failed_write_keeps_old_file_and_no_temporary(tmp_path):
    print("files: a write that fails keeps the old file")
    path = tmp_path / "table.csv"
    write_text(path, "old\n")
    with pytest.raises(TypeError):
        write_text(path, None)
    assert path.read_text() == "old\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["table.csv"]


@pytest.mark.parametrize("reader, text, message", [
    (read_toml, "kit = [\n", "not valid TOML"),
    (read_json, "{not json", "not valid JSON"),
])
def test_garbled_input_names_the_file(tmp_path, reader, text, message):
    path = tmp_path / "input"
    path.write_text(text)
    with pytest.raises(DesignError, match=message) as caught:
        reader(path, "design file")
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("reader", [read_toml, read_json])
def test_missing_input_names_the_file(tmp_path, reader):
    with pytest.raises(DesignError, match="absent.* does not exist"):
        reader(tmp_path / "absent", "design file")
