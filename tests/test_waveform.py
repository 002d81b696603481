import re
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lsim

from armfast.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
TRAN = CASES / "rc_tran.txt"
AC = CASES / "rc_ac.txt"

# rc_tran.txt and rc_ac.txt come from ngspice 45 on a two-section RC ladder:
# Vx drives in, R1 = 1k from in to a, C1 = 1n at a, R2 = 1k from a to b, C2 = 1n at b.
# The transient source is PULSE(0 1 1u 10n 10n 5u 20u); the AC source is AC 1.
R1 = R2 = 1e3
C1 = C2 = 1e-9


def write(tmp_path, text, name="case.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def rows(path):
    return path.read_text().split("\n")


# REAL FILES

def test_transient_file_vectors():
    data = read_wrdata(TRAN)
    assert list(data) == ["time", "v(a)", "v(b)", "i(vx)"]
    assert data.scale == "time"
    assert all(vector.dtype == float for vector in data.values())
    assert data["time"].size == 83
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(8e-6)


def test_transient_file_values():
    data = read_wrdata(TRAN)
    time = data["time"]
    source = np.interp(time, [0, 1e-6, 1.01e-6, 6.01e-6, 6.02e-6, 8e-6], [0, 0, 1, 1, 0, 0])
    # ngspice counts the branch current of Vx into its positive terminal; the
    # tolerance covers the 9 printed digits of time on the 100 MV/s source edge
    expected = -(source - data["v(a)"]) / R1
    assert np.allclose(data["i(vx)"], expected, rtol=0, atol=2e-9)

    # ladder states on a fine grid; ngspice's own time steps leave about 1 mV of error
    fine = np.linspace(0, 8e-6, 80001)
    drive = np.interp(fine, [0, 1e-6, 1.01e-6, 6.01e-6, 6.02e-6, 8e-6], [0, 0, 1, 1, 0, 0])
    matrix = np.array([[-1 / (R1 * C1) - 1 / (R2 * C1), 1 / (R2 * C1)],
                       [1 / (R2 * C2), -1 / (R2 * C2)]])
    _, _, states = lsim((matrix, [[1 / (R1 * C1)], [0]], np.eye(2), [[0], [0]]), drive, fine)
    assert np.allclose(data["v(a)"], np.interp(time, fine, states[:, 0]), rtol=0, atol=3e-3)
    assert np.allclose(data["v(b)"], np.interp(time, fine, states[:, 1]), rtol=0, atol=3e-3)


def test_ac_file_is_complex_and_matches_the_ladder():
    data = read_wrdata(AC)
    assert list(data) == ["frequency", "v(a)", "v(b)", "i(vx)"]
    assert data["frequency"].dtype == float
    for name in ("v(a)", "v(b)", "i(vx)"):
        assert np.iscomplexobj(data[name])

    s = 2j * np.pi * data["frequency"]
    branch = R2 + 1 / (s * C2)
    node_a = 1 / (s * C1 + 1 / branch)
    v_a = node_a / (R1 + node_a)
    v_b = v_a / (s * C2 * branch)
    assert np.allclose(data["v(a)"], v_a, rtol=1e-6, atol=0)
    assert np.allclose(data["v(b)"], v_b, rtol=1e-6, atol=0)
    assert np.allclose(data["i(vx)"], -(1 - v_a) / R1, rtol=1e-6, atol=1e-12)
    assert data["v(b)"][-1].imag < 0


def test_lookup_ignores_case():
    data = read_wrdata(AC)
    assert data["V(A)"] is data["v(a)"]
    assert "I(VX)" in data
    assert data.get("Frequency") is data["frequency"]
    assert data.get("v(z)") is None


def test_lookup_of_an_absent_vector_names_the_file_contents():
    data = read_wrdata(TRAN)
    with pytest.raises(WaveformError, match=r"no vector 'v\(z\)'.*'v\(a\)'"):
        data["v(z)"]
    with pytest.raises(KeyError):
        data["v(z)"]


def test_requested_names():
    data = read_wrdata(TRAN, names=["V(B)", "i(vx)"])
    assert "v(b)" in data
    with pytest.raises(WaveformError, match=r"requested vector 'v\(out\)' is absent"):
        read_wrdata(TRAN, names=["v(b)", "v(out)"])


def test_names_with_spaces_use_the_fixed_width_header(tmp_path):
    text = (" time            v(a)-v(b)       v(a) * 2        @r1[i]         \n"
            " 0.00000000e+00  0.00000000e+00  0.00000000e+00  2.30200677e-04 \n"
            " 1.00000000e-11  9.99970001e-08  1.99996000e-07  2.30200677e-04 \n")
    data = read_wrdata(write(tmp_path, text))
    assert list(data) == ["time", "v(a)-v(b)", "v(a) * 2", "@r1[i]"]
    assert data["v(a) * 2"][1] == pytest.approx(1.99996e-7)


def test_long_names_and_real_vectors_in_an_ac_file(tmp_path):
    text = (" frequency       v(a_very_long_node_name_xyz) v(a_very_long_node_name_xyz) "
            "mag(v(b))       v(b)            v(b)           \n"
            " 1.00000000e+03  9.99802661e-01 -1.25631468e-02  9.99861853e-01  "
            "9.99684258e-01 -1.88443483e-02 \n"
            " 1.00000000e+04  9.80776738e-01 -1.22523912e-01  9.86455017e-01  "
            "9.69251881e-01 -1.83423803e-01 \n")
    data = read_wrdata(write(tmp_path, text))
    assert list(data) == ["frequency", "v(a_very_long_node_name_xyz)", "mag(v(b))", "v(b)"]
    assert data["mag(v(b))"].dtype == float
    assert data["v(b)"][1] == pytest.approx(0.969251881 - 0.183423803j)


# BROKEN INPUT

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path, ""))
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path, "\n  \n"))


def test_file_cut_mid_row(tmp_path):
    text = TRAN.read_text()
    cut = text.index("\n", len(text) // 2) + 30
    with pytest.raises(WaveformError, match="truncated"):
        read_wrdata(write(tmp_path, text[:cut]))


def test_file_cut_mid_number_then_closed(tmp_path):
    lines = rows(TRAN)
    lines[40] = lines[40][:40]
    with pytest.raises(WaveformError, match="line 41 has 3 columns, expected 4"):
        read_wrdata(write(tmp_path, "\n".join(lines)))
    lines = rows(TRAN)
    lines[40] = lines[40].rstrip()[:-3]
    with pytest.raises(WaveformError, match="line 41 column 4: non-numeric field"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_text_field(tmp_path):
    lines = rows(AC)
    fields = lines[5].split()
    fields[3] = "garbage"
    lines[5] = " ".join(fields)
    with pytest.raises(WaveformError, match="line 6 column 4: non-numeric field 'garbage'"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_underscored_number_is_not_accepted(tmp_path):
    lines = rows(TRAN)
    lines[3] = lines[3].replace("e-09", "_0e-09", 1)
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_wrong_column_count(tmp_path):
    lines = rows(TRAN)
    lines[10] = lines[10] + " 1.00000000e+00"
    with pytest.raises(WaveformError, match="line 11 has 5 columns, expected 4"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_header_disagrees_with_data(tmp_path):
    lines = rows(TRAN)
    lines[0] = " time            v(a)            v(b)           "
    with pytest.raises(WaveformError, match="header names 3 fields but the data rows have 4"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-inf", "1.0e+999"])
def test_non_finite_value(tmp_path, token):
    lines = rows(TRAN)
    fields = lines[20].split()
    fields[2] = token
    lines[20] = " ".join(fields)
    with pytest.raises(WaveformError, match=re.escape(f"line 21 column 3: non-finite value '{token}'")):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_no_header(tmp_path):
    text = "\n".join(rows(TRAN)[1:])
    with pytest.raises(WaveformError, match="no header line"):
        read_wrdata(write(tmp_path, text))


def test_too_few_rows(tmp_path):
    lines = rows(TRAN)
    with pytest.raises(WaveformError, match="0 data rows"):
        read_wrdata(write(tmp_path, lines[0] + "\n"))
    with pytest.raises(WaveformError, match="1 data rows, at least 2"):
        read_wrdata(write(tmp_path, "\n".join(lines[:2]) + "\n"))


def test_scale_not_rising(tmp_path):
    lines = rows(TRAN)
    lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(WaveformError, match="does not rise strictly at line 32"):
        read_wrdata(write(tmp_path, "\n".join(lines)))
    lines = rows(TRAN)
    lines[31] = lines[30]
    with pytest.raises(WaveformError, match="does not rise strictly"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_blank_line_inside_the_data(tmp_path):
    lines = rows(TRAN)
    lines.insert(12, "")
    with pytest.raises(WaveformError, match="line 13 is blank"):
        read_wrdata(write(tmp_path, "\n".join(lines)))


def test_repeated_scale_without_single_scale(tmp_path):
    text = (" time            v(b)            time            i(vx)          \n"
            " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
            " 3.00000000e-10  0.00000000e+00  3.00000000e-10  0.00000000e+00 \n")
    with pytest.raises(WaveformError, match="'time' appears more than once.*wr_singlescale"):
        read_wrdata(write(tmp_path, text))


def test_repeated_real_vector(tmp_path):
    text = (" time            v(b)            v(b)           \n"
            " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
            " 3.00000000e-10  0.00000000e+00  0.00000000e+00 \n")
    with pytest.raises(WaveformError, match="'v\\(b\\)' appears more than once"):
        read_wrdata(write(tmp_path, text))


def test_binary_garbage(tmp_path):
    path = tmp_path / "case.txt"
    path.write_bytes(TRAN.read_bytes()[:200] + b"\xff\xfe\x00" + b"\n")
    with pytest.raises(WaveformError, match="not a text file"):
        read_wrdata(path)
