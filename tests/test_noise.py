import math
import sys
from pathlib import Path

import pytest

from armfast.netlist import NetlistError, flatten, parse
from armfast.noise import (NoiseError, assign, contributions, device_densities, instance_of,
                           largest, read_raw, schematic_groups, si_value)

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

from noise_spot_case import raw_text, vectors  # noqa: E402
KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd"}
ROLES = {"xea.xmsa": "sink A", "xea.xmsb": "sink B", "xea.xr1": "load resistor",
         "xmp": "pass", "xms1": "sense", "xms2": "sense", "xmd": "dummy"}
BENCH = {"rvref": ("rvref", "reference source resistance")}

# Per finger in nV/rtHz, as tests/cases/noise_spot_case.py gives them
FINGERS = {"x0": 3, "x1": 4, "x2": 6, "x3": 8, "x4": 12, "x5": 1, "x6": 1, "x7": 2, "x8": 2,
           "x9": 0, "x10": 0}
MODELS = {"x4": "nr1", "x5": "nsg13_hv_pmos", "x6": "nsg13_hv_pmos", "x7": "nsg13_hv_pmos",
          "x8": "nsg13_hv_pmos", "x9": "nsg13_hv_pmos"}


def spot_raw():
    """The ngspice raw file of the case, written afresh so no waveform file is kept."""
    return raw_text(vectors())


def netlist(name, edit=None):
    text = (CASES / name).read_text()
    if edit:
        text = text.replace(*edit)
    return flatten(parse(text), "core", KIT)


def placement(extracted_edit=None):
    groups = schematic_groups(netlist("noise_schematic.sp"), ROLES)
    places = assign(netlist("noise_extracted.sp", extracted_edit), groups)
    return {f"xdut.{path}": (group.name, group.role) for path, group in places.items()} | BENCH


def densities(fingers=FINGERS, extra=()):
    values = {f"n.xdut.{path}.{MODELS.get(path, 'nsg13_hv_nmos')}": value * 1e-9
              for path, value in fingers.items()}
    values["r.xdut.rfloat0"] = 0.5e-9
    values["rvref"] = 7e-9
    values.update(extra)
    return values


def total(values):
    return math.sqrt(sum(value ** 2 for value in values.values()))


# GROUPING
def test_fingers_land_in_their_schematic_devices():
    groups = schematic_groups(netlist("noise_schematic.sp"), ROLES)
    places = assign(netlist("noise_extracted.sp"), groups)
    assert {path: group.name for path, group in places.items()} == {
        "x0": "xea.xmsa", "x1": "xea.xmsa", "x2": "xea.xmsb", "x3": "xea.xmsb",
        "x4": "xea.xr1", "x5": "xmp", "x6": "xmp", "x7": "xms1+xms2", "x8": "xms1+xms2",
        "x9": "dummies", "x10": "dummies"}
    assert places["x7"].role == "sense"
    assert places["x0"].role == "sink A"


def test_schematic_device_without_role_fails():
    roles = dict(ROLES)
    del roles["xea.xr1"]
    with pytest.raises(NoiseError, match="xea.xr1 has no role"):
        schematic_groups(netlist("noise_schematic.sp"), roles)


def test_device_that_matches_no_schematic_device_fails():
    with pytest.raises(NoiseError, match="x5 .*matches no schematic device"):
        placement(("X5 VIN n1 VOUT", "X5 VIN vb VOUT"))


def test_schematic_device_without_fingers_fails():
    with pytest.raises(NoiseError, match="xea.xr1"):
        placement(("X4 n1 xea_sa VSS rppd w=1u l=20u b=0\n", ""))


def test_fingers_short_of_the_schematic_width_fail():
    with pytest.raises(NoiseError, match="xmp: fingers add to w = 15 um, the schematic has 20 um"):
        placement(("X6 VOUT n1 VIN VIN sg13_hv_pmos w=10u", "X6 VOUT n1 VIN VIN sg13_hv_pmos w=5u"))


def test_si_values():
    assert si_value("32u") == pytest.approx(32e-6)
    assert si_value("1meg") == pytest.approx(1e6)
    assert si_value("1m") == pytest.approx(1e-3)
    assert si_value("0.45u") == pytest.approx(0.45e-6)
    with pytest.raises(NoiseError):
        si_value("wide")


# NGSPICE NOISE VECTORS
def test_sources_are_dropped_and_totals_kept():
    vectors = [("onoise_spectrum", 5.0), ("onoise_rvref", 3.0), ("onoise_rvref_thermal", 3.0),
               ("onoise_n.xdut.x1.nsg13_hv_nmos", 4.0), ("onoise_n.xdut.x1.nsg13_hv_nmos_flicker", 1.0),
               ("onoise_n.xdut.x1.nsg13_hv_nmos_flicker", 2.0), ("inoise_spectrum", 9.0),
               ("onoise_n.xdut.x10.nsg13_hv_nmos", 0.5)]
    assert device_densities(vectors) == {"rvref": 3.0, "n.xdut.x1.nsg13_hv_nmos": 4.0,
                                         "n.xdut.x10.nsg13_hv_nmos": 0.5}


def test_device_listed_twice_fails():
    with pytest.raises(NoiseError, match="2 times"):
        device_densities([("onoise_rvref", 1.0), ("onoise_rvref", 2.0)])


def test_no_device_vectors_fail():
    with pytest.raises(NoiseError):
        device_densities([("onoise_spectrum", 1.0), ("inoise_spectrum", 1.0)])


def test_instance_paths():
    paths = {"xdut.x1", "xdut.x10", "rvref", "xmbank_in"}
    assert instance_of("n.xdut.x1.nsg13_hv_nmos", paths) == "xdut.x1"
    assert instance_of("n.xdut.x10.nsg13_hv_nmos", paths) == "xdut.x10"
    assert instance_of("rvref", paths) == "rvref"
    assert instance_of("n.xmbank_in.nsg13_hv_nmos", paths) == "xmbank_in"
    assert instance_of("n.xdut.x2.nsg13_hv_nmos", paths) is None


def test_raw_file_reads_every_vector():
    vectors = read_raw(spot_raw())
    assert vectors[0] == ("frequency", [1e5])
    assert len(vectors) == 33
    found = device_densities([(name, values[0]) for name, values in vectors])
    assert found == pytest.approx(densities())


@pytest.mark.parametrize("edit, message", [
    (("Flags: real", "Flags: complex"), "flags"),
    (("No. Variables: 33", "No. Variables: 34"), "garbled|values"),
    (("No. Points: 1", "No. Points: 2"), "promises 66"),
    (("\t7\tonoise_n.xdut.x1", "\t8\tonoise_n.xdut.x1"), "variable 7"),
    (("3.000000000000000e-09", "3.0000000O0000000e-09"), "not a number"),
    (("Values:", "Valeurs:"), "Values"),
])
def test_garbled_raw_file_fails(edit, message):
    text = spot_raw()
    assert edit[0] in text
    with pytest.raises(NoiseError, match=message):
        read_raw(text.replace(*edit, 1))


def test_truncated_raw_file_fails():
    text = spot_raw()
    with pytest.raises(NoiseError, match="holds 32 values"):
        read_raw(text.rstrip().rpartition("\n")[0])


def test_empty_raw_file_fails():
    with pytest.raises(NoiseError):
        read_raw("")


# RANKING
def test_groups_sum_the_squares_of_their_fingers():
    values = densities()
    ranked, parasitics = contributions(values, placement(), total(values), parasitic_in="xdut")
    found = {item.name: item.density * 1e9 for item in ranked}
    assert found["xea.xmsa"] == pytest.approx(5.0)
    assert found["xea.xmsb"] == pytest.approx(10.0)
    assert found["xea.xr1"] == pytest.approx(12.0)
    assert found["xmp"] == pytest.approx(math.sqrt(2))
    assert found["xms1+xms2"] == pytest.approx(math.sqrt(8))
    assert found["dummies"] == 0
    assert [(item.name, item.density) for item in parasitics] == [("r.xdut.rfloat0", 0.5e-9)]
    assert sum(item.share for item in ranked + parasitics) == pytest.approx(1.0)


def test_top_three_and_their_shares():
    values = densities()
    ranked, _ = contributions(values, placement(), total(values), parasitic_in="xdut")
    top = largest(ranked)
    assert [item.name for item in top] == ["xea.xr1", "xea.xmsb", "rvref"]
    assert [item.role for item in top] == ["load resistor", "sink B", "reference source resistance"]
    assert [item.density * 1e9 for item in top] == pytest.approx([12, 10, 7])
    assert [item.share * 100 for item in top] == pytest.approx(
        [100 * 144 / 328.25, 100 * 100 / 328.25, 100 * 49 / 328.25])


def test_ranking_follows_the_values_not_the_order():
    swapped = dict(FINGERS, x0=6, x1=8, x2=3, x3=4)
    for fingers in (swapped, dict(reversed(list(swapped.items())))):
        values = densities(fingers)
        ranked, _ = contributions(values, placement(), total(values), parasitic_in="xdut")
        assert [item.name for item in largest(ranked)] == ["xea.xr1", "xea.xmsa", "rvref"]
        assert ranked[1].density == pytest.approx(10e-9)
        assert ranked[3].name == "xea.xmsb"


def test_unplaced_device_fails():
    values = densities(extra={"n.xdut.x99.nsg13_hv_nmos": 1e-9})
    with pytest.raises(NoiseError, match="x99"):
        contributions(values, placement(), total(values), parasitic_in="xdut")


def test_parasitic_outside_the_extracted_core_fails():
    values = densities()
    with pytest.raises(NoiseError, match="rfloat0"):
        contributions(values, placement(), total(values))


def test_parasitics_of_each_extracted_cell():
    values = densities(extra={"r.xch2.rfloat0": 0.25e-9})
    _, parasitics = contributions(values, placement(), total(values), parasitic_in=("xdut", "xch2"))
    assert [item.name for item in parasitics] == ["r.xch2.rfloat0", "r.xdut.rfloat0"]
    with pytest.raises(NoiseError, match="xch2.rfloat0"):
        contributions(values, placement(), total(values), parasitic_in=("xdut",))


def test_top_level_element_is_no_parasitic():
    values = densities(extra={"rstray": 1e-9})
    for inside in ("xdut", ("xdut", "xch2")):
        with pytest.raises(NoiseError, match="rstray"):
            contributions(values, placement(), total(values), parasitic_in=inside)


def test_contributions_that_miss_the_total_fail():
    values = densities()
    with pytest.raises(NoiseError, match="add to"):
        contributions(values, placement(), 2 * total(values), parasitic_in="xdut")


@pytest.mark.parametrize("bad", [math.nan, -1e-9, "7n", None])
def test_garbled_density_fails(bad):
    values = densities(extra={"rvref": bad})
    with pytest.raises(NoiseError):
        contributions(values, placement(), 18e-9, parasitic_in="xdut")


@pytest.mark.parametrize("bad", [0.0, math.nan, None])
def test_garbled_total_fails(bad):
    with pytest.raises(NoiseError, match="total"):
        contributions(densities(), placement(), bad, parasitic_in="xdut")


def test_fewer_than_three_contributors_fail():
    values = {"rvref": 3e-9, "n.xdut.x4.nr1": 4e-9}
    ranked, _ = contributions(values, placement(), 5e-9)
    with pytest.raises(NoiseError, match="2 contributors"):
        largest(ranked)


# BENCH PLACEMENT
def noise_bench():
    benches = str(Path(__file__).resolve().parent.parent / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    import noise
    return noise


def cells_file(tmp_path, names):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((noise_bench().ROOT / "netlist" / name).read_text() for name in names))
    return path


def test_bench_places_every_device_of_both_channels(tmp_path):
    bench = noise_bench()
    places = bench.placement(cells_file(tmp_path, bench.CELL_FILES))
    assert places["xdut.xreg.xcore.xea.xrss"] == ("xea.xrss", "soft-start resistor")
    assert places["xdut.xreg.xdiv.xrt"] == ("xdiv.xrt", "divider top resistor")
    assert places["xdut.xch2.xea.xrss"] == ("xch2.xea.xrss", "channel 2 soft-start resistor")
    assert places["xdut.xch2.xmbl"] == ("xch2.xmbl", "channel 2 minimum load")
    assert places["xmbank2_out"][1] == "second output load mirror output (bench)"


def test_bench_without_channel2_fails(tmp_path):
    bench = noise_bench()
    names = [name for name in bench.CELL_FILES if name != "ldo_channel2.sp"]
    with pytest.raises(NetlistError, match="ldo_channel2"):
        bench.placement(cells_file(tmp_path, names))
