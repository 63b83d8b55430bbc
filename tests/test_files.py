import pytest

from shallowsupply import files


class Refused(Exception):
    pass


def test_output_folder_may_be_new(tmp_path):
    assert files.check_output(tmp_path / "a" / "b", Refused) == (tmp_path / "a" / "b").resolve()
    assert list(tmp_path.iterdir()) == []


def test_output_equal_to_or_inside_an_input_is_refused(tmp_path):
    base = tmp_path / "base"
    base.mkdir()
    for output in (base, base / "low", tmp_path / "x" / ".." / "base"):
        with pytest.raises(Refused, match="input"):
            files.check_output(output, Refused, inputs=[base])
    files.check_output(tmp_path / "base2", Refused, inputs=[base])
    files.check_output(tmp_path, Refused, inputs=[base])


def test_output_under_a_file_is_refused(tmp_path):
    (tmp_path / "plain").write_text("x")
    with pytest.raises(Refused, match="not a folder"):
        files.check_output(tmp_path / "plain" / "out", Refused)
    with pytest.raises(Refused, match="is a file"):
        files.check_output(tmp_path / "plain", Refused)


def test_output_that_cannot_be_written_is_refused():
    # a process folder refuses new entries even to root, as a read-only mount does
    with pytest.raises(Refused, match="cannot be written"):
        files.check_output("/proc/self/shallowsupply", Refused)
