"""Quad oxide bound of the supply testbench."""
import pytest

from fenmix import oxide


def write(tmp_path, text):
    path = tmp_path / "oxide.txt"
    path.write_text(text)
    return path


def test_value_within_bound_is_returned(tmp_path):
    assert oxide.check(write(tmp_path, "vox_quad_v = 4.978400e-01\n")) == pytest.approx(0.49784)


def test_value_over_bound_is_refused(tmp_path):
    with pytest.raises(oxide.OxideError, match="above 1.98"):
        oxide.check(write(tmp_path, "vox_quad_v = 2.360000e+00\n"))


def test_bound_is_inclusive(tmp_path):
    assert oxide.check(write(tmp_path, "vox_quad_v = 1.98\n")) == pytest.approx(1.98)


def test_missing_record_fails(tmp_path):
    with pytest.raises(oxide.OxideError, match="missing"):
        oxide.check(tmp_path / "oxide.txt")


@pytest.mark.parametrize("text", ["vox_quad_v = \n", "vox_quad_v = nan?\n", "idd_off_ua = 0.1\n", ""])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(oxide.OxideError):
        oxide.check(write(tmp_path, text))
