import pytest

from geoladder import specification


def test_corners_of_the_locked_limits():
    corners = specification.corners()
    assert list(corners) == ["typical", "slow_cold", "fast_hot"]
    assert corners["typical"] == {"process": "tt", "vdd": 1.2, "temp": 27, "passives": "typ"}
    assert corners["slow_cold"] == {"process": "ss", "vdd": 1.08, "temp": -20, "passives": "wcs"}


def test_rows_of_the_limits_and_of_the_project():
    assert specification.row("noise").bound("max") == 150
    assert specification.row("attenuation_3mhz").bound("min") == 26
    assert specification.row("cutoff_held").values("temp") == (-20, 85)
    assert specification.row("cell_gain").bound("min") == 100
    assert specification.row("thd_fast_cold").corners == ("fast_hot",)


def write(tmp_path, limits, config=None):
    (tmp_path / "limits.toml").write_text(limits)
    path = tmp_path / "config.toml"
    path.write_text(config if config is not None else f'include = "{tmp_path / "limits.toml"}"\n')
    return path


CORNER = '[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
ROW = '[[spec]]\nname = "ripple"\nfigure = "trim.ripple_db"\nmax = 1\n'


def test_an_included_file_is_read(tmp_path):
    path = write(tmp_path, CORNER + ROW)
    assert specification.corners(path)["typical"]["vdd"] == 1.2
    assert specification.row("ripple", path).bound("max") == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(specification.SpecificationError, match="no such file"):
        specification.corners(tmp_path / "none.toml")
    with pytest.raises(specification.SpecificationError, match="no such file"):
        specification.corners(write(tmp_path, CORNER, 'include = "signoff/none.limits.toml"\n'))


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_corner_without_a_key_fails(tmp_path, key):
    text = "".join(line + "\n" for line in CORNER.splitlines() if not line.startswith(f"{key} ="))
    with pytest.raises(specification.SpecificationError, match=f"has no {key}"):
        specification.corners(write(tmp_path, text))


def test_missing_row_or_bound_fails(tmp_path):
    path = write(tmp_path, CORNER + ROW)
    with pytest.raises(specification.SpecificationError, match="0 rows named noise"):
        specification.row("noise", path)
    with pytest.raises(specification.SpecificationError, match="no min"):
        specification.row("ripple", path).bound("min")
    with pytest.raises(specification.SpecificationError, match="has no temp"):
        specification.row("ripple", path).values("temp")


def test_garbled_file_and_unequal_passives_fail(tmp_path):
    with pytest.raises(specification.SpecificationError, match="not readable TOML"):
        specification.corners(write(tmp_path, CORNER + "vdd = = 1\n"))
    with pytest.raises(specification.SpecificationError, match="different corners"):
        specification.corners(write(tmp_path, CORNER + 'res = "wcs"\ncap = "bcs"\n'))
