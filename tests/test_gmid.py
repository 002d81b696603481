import shutil

import numpy as np
import pytest

from armfast import gmid

CURVES = [
    (device, corner, l_um, vds)
    for device in gmid.DEVICES
    for corner in gmid.CORNERS
    for l_um in gmid.LENGTHS_UM
    for vds in gmid.VDS_V
]


def curve_id(case):
    device, corner, l_um, vds = case
    return f"{device}-{corner}-L{l_um:g}-VDS{vds:g}"


@pytest.fixture
def table_copy(tmp_path):
    source = gmid.table_path("nmos", "tt")
    target = tmp_path / source.name
    shutil.copyfile(source, target)
    return target


def edit_line(path, index, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[index] = change(lines[index])
    path.write_text("".join(lines))


def first_data_line(path):
    lines = path.read_text().splitlines()
    return lines.index(",".join(gmid.COLUMNS)) + 1


# COMMITTED TABLES
@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", gmid.CORNERS)
def test_table_names_its_generator(device, corner):
    lines = gmid.table_path(device, corner).read_text().splitlines()
    assert lines[0] == gmid.FIRST_LINE
    assert "armfast/gmid.py" in lines[0] and "Do not edit by hand" in lines[0]
    assert f"{gmid.DEVICES[device]}, corner {corner} " in lines[1]
    assert f"temperature {gmid.CORNERS[corner]['temp_c']} C" in lines[1]


@pytest.mark.parametrize("case", CURVES, ids=curve_id)
def test_gm_id_falls_above_threshold(case):
    points = gmid.curve(*case)
    above = points["vgs_v"] >= points["vth_v"]
    assert np.count_nonzero(above) > 50
    assert np.all(np.diff(points["gm_id_per_v"][above]) < 0)


@pytest.mark.parametrize("case", CURVES, ids=curve_id)
def test_current_density_rises_with_vgs(case):
    points = gmid.curve(*case)
    assert np.all(np.diff(points["id_w_a_per_m"]) > 0)


@pytest.mark.parametrize("case", CURVES, ids=curve_id)
def test_gm_matches_difference_of_id(case):
    points = gmid.curve(*case)
    vgs, id_a = points["vgs_v"], points["id_a"]
    slope = np.diff(np.log(id_a))[1:] + np.diff(np.log(id_a))[:-1]
    gm_difference = id_a[1:-1] * slope / (vgs[2:] - vgs[:-2])
    conducting = id_a[1:-1] > 1e-8
    assert np.allclose(points["gm_s"][1:-1][conducting], gm_difference[conducting], rtol=0.01)


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("l_um", gmid.LENGTHS_UM)
@pytest.mark.parametrize("gm_id", [5, 8, 12, 16])
def test_slow_corner_needs_more_vgs(device, l_um, gm_id):
    slow = gmid.lookup(device, "ss", l_um, gm_id)
    fast = gmid.lookup(device, "ff", l_um, gm_id)
    assert slow["vgs_v"] > fast["vgs_v"]


# LOOKUP AND SIZING
@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("corner", gmid.CORNERS)
@pytest.mark.parametrize("l_um", [0.45, 1.0, 4.0])
def test_lookup_returns_swept_point(device, corner, l_um):
    points = gmid.curve(device, corner, l_um)
    row = int(np.argmin(np.abs(points["gm_id_per_v"] - 12)))
    result = gmid.lookup(device, corner, l_um, points["gm_id_per_v"][row])
    for name in ("vgs_v", "id_w_a_per_m", "gm_gds", "ft_hz", "vdsat_v"):
        assert result[name] == pytest.approx(points[name][row], rel=0.01), name


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_width_scales_with_current(device):
    single = gmid.size(device, "tt", 1.0, 12, 10e-6)
    double = gmid.size(device, "tt", 1.0, 12, 20e-6)
    assert double["w_um"] == pytest.approx(2 * single["w_um"], rel=1e-9)
    assert single["w_um"] == pytest.approx(10e-6 / single["id_w_a_per_m"] * 1e6, rel=1e-9)


def test_sizing_note_reads_plainly():
    point = gmid.size("nmos", "tt", 1.0, 12, 10e-6)
    assert gmid.sizing_note(point).startswith("gm/ID 12 at tt: W = ")
    assert gmid.sizing_note(point).endswith(" um for 10 uA")


def test_second_vds_is_looked_up():
    low = gmid.lookup("nmos", "tt", 0.5, 12, vds=0.6)
    high = gmid.lookup("nmos", "tt", 0.5, 12, vds=1.2)
    assert high["vds_v"] == 1.2
    assert high["gm_gds"] > low["gm_gds"]


@pytest.mark.parametrize("gm_id", [0.1, 40, -3])
def test_gm_id_out_of_range_raises(gm_id):
    with pytest.raises(ValueError, match="outside the swept range"):
        gmid.lookup("nmos", "tt", 1.0, gm_id)


@pytest.mark.parametrize("l_um", [0.7, 0.4, 10])
def test_unswept_length_raises(l_um):
    with pytest.raises(ValueError, match="was not swept"):
        gmid.lookup("pmos", "tt", l_um, 12)


def test_unswept_vds_raises():
    with pytest.raises(ValueError, match="was not swept"):
        gmid.lookup("nmos", "tt", 1.0, 12, vds=0.9)


@pytest.mark.parametrize("device, corner", [("nokit", "tt"), ("nmos", "sf")])
def test_unknown_names_raise(device, corner):
    with pytest.raises(ValueError, match="unknown"):
        gmid.lookup(device, corner, 1.0, 12)


# DAMAGED TABLES
def test_text_value_raises(table_copy):
    row = first_data_line(table_copy) + 40
    edit_line(table_copy, row, lambda line: ",".join(["abc" if k == 4 else field for k, field in enumerate(line.split(","))]))
    with pytest.raises(gmid.TableError, match="non-numeric"):
        gmid.read_table(table_copy)


def test_cut_line_raises(table_copy):
    row = first_data_line(table_copy) + 300
    edit_line(table_copy, row, lambda line: line[: len(line) // 2] + "\n")
    with pytest.raises(gmid.TableError, match="fields"):
        gmid.read_table(table_copy)


def test_cut_file_raises(table_copy):
    text = table_copy.read_text()
    table_copy.write_text(text[: len(text) // 2])
    with pytest.raises(gmid.TableError, match="cut short"):
        gmid.read_table(table_copy)


def test_missing_rows_raise(table_copy):
    lines = table_copy.read_text().splitlines(keepends=True)
    table_copy.write_text("".join(lines[:-20]))
    with pytest.raises(gmid.TableError, match="points for L="):
        gmid.read_table(table_copy)


def test_missing_column_raises(table_copy):
    lines = table_copy.read_text().splitlines()
    header = first_data_line(table_copy) - 1
    drop = gmid.COLUMNS.index("gds_s")
    lines = lines[:header] + [
        ",".join(field for k, field in enumerate(line.split(",")) if k != drop) for line in lines[header:]
    ]
    table_copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="missing gds_s"):
        gmid.read_table(table_copy)


def test_wrong_first_line_raises(table_copy):
    edit_line(table_copy, 0, lambda line: "# hand-made table\n")
    with pytest.raises(gmid.TableError, match="generator line"):
        gmid.read_table(table_copy)


def test_wrong_corner_raises(table_copy):
    with pytest.raises(gmid.TableError, match="not for corner ss"):
        gmid.read_table(table_copy, "nmos", "ss")


def test_empty_table_raises(tmp_path):
    (tmp_path / "gmid_nmos_tt.csv").write_text("")
    with pytest.raises(gmid.TableError, match="empty"):
        gmid.lookup("nmos", "tt", 1.0, 12, table_dir=tmp_path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(gmid.TableError, match="not found"):
        gmid.lookup("nmos", "tt", 1.0, 12, table_dir=tmp_path)


def test_lookup_reads_damaged_copy(table_copy):
    row = first_data_line(table_copy) + 10
    edit_line(table_copy, row, lambda line: line.replace("e-", "x-", 1))
    with pytest.raises(gmid.TableError):
        gmid.lookup("nmos", "tt", 1.0, 12, table_dir=table_copy.parent)
