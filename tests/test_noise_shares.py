# =============================================================================
# test_noise_shares.py   Mirror and pair shares of the output noise
# =============================================================================

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import noise_shares  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_shares"


@pytest.fixture
def run(tmp_path):
    for name in ("run.sp", "cells.spice", "noise_devices.txt", "noise_devices_100k.txt"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_extracted_fingers_give_the_known_shares(run):
    # mirror fingers 0.3 and 0.4 uV, pair fingers 0.1, 0.2 and 0.2 uV, 1 uV in all
    figures = noise_shares.shares(run, "xdut.xota")
    assert figures["mirror_uv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["pair_uv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["vn_share_uv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["mirror_pct"] == pytest.approx(25.0, rel=1e-6)
    assert figures["pair_pct"] == pytest.approx(9.0, rel=1e-6)
    assert figures["share_hz"] == 10
    assert (figures["mirror_fingers"], figures["pair_fingers"]) == (2, 3)


def test_driver_and_dummies_are_left_out(run):
    # M6 and the dummy are noisy too, and must not join the shares
    pair, mirror = noise_shares.classify(noise_shares.subcircuit(noise_shares.read_deck(run / "run.sp"),
                                                                 "cicro_ota"))
    assert sorted(d[0] for d in mirror) == ["x4", "x5"]
    assert sorted(d[0] for d in pair) == ["x0", "x1", "x2"]


def test_schematic_devices_with_quoted_parameters(run):
    (run / "cells.spice").write_text(
        ".subckt cicro_ota VDD VSS INP INN OUT PBIAS N1 CS\n"
        "XM1 N2 INN CS VDD sky130_fd_pr__pfet_01v8_lvt L=2.13 W=297.87 nf=32 "
        "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' m=1\n"
        "XM2 N1 INP CS VDD sky130_fd_pr__pfet_01v8_lvt L=2.13 W=297.87 nf=32\n"
        "+ ad='int((nf+1)/2) * W/nf * 0.29' m=1\n"
        "XM3 N2 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3.82 W=23.33 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'\n"
        "XM4 N1 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3.82 W=23.33 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'\n"
        "XM6 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3.82 W=180.64 nf=20\n"
        ".ends\n")
    names = {"xm1": 3e-7, "xm2": 4e-7, "xm3": 6e-7, "xm4": 8e-7, "xm6": 1e-7}
    header = ["frequency", "onoise_spectrum"]
    values = [10.0, 2e-6]
    for name, value in names.items():
        model = "pfet_01v8_lvt" if name in ("xm1", "xm2") else "nfet_01v8_lvt"
        header.append(f"onoise.m.xdut.xota.{name}.msky130_fd_pr__{model}")
        values.append(value)
    (run / "noise_devices.txt").write_text(" ".join(header) + "\n" + " ".join(map(str, values)) + "\n")
    figures = noise_shares.shares(run, "xdut.xota")
    assert figures["mirror_uv"] == pytest.approx(1.0, rel=1e-9)
    assert figures["pair_uv"] == pytest.approx(0.5, rel=1e-9)
    assert figures["mirror_pct"] == pytest.approx(25.0, rel=1e-9)


def test_main_prints_figures(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert noise_shares.main(["noise_shares.py", "xdut.xota"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["mirror_uv"]), 0.5, rel_tol=1e-5)
    assert math.isclose(float(printed["pair_uv"]), 0.3, rel_tol=1e-5)


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("X5 VSS n2 N1 VSS", "X5 VSS n2 n3 VSS", "into N1"),
    ("X4 n2 n2 VSS VSS", "X4 n3 n2 VSS VSS", "no sky130_fd_pr__nfet_01v8_lvt diode"),
    ("X2 N1 INP CS", "X2 N1 VDD CS", "gate on INP"),
    (".subckt cicro_ota", ".subckt cicro_ota_old", "no subcircuit cicro_ota"),
    (".ends", "", "has no .ends"),
])
def test_missing_device_fails(run, old, new, message):
    edit(run / "cells.spice", old, new)
    with pytest.raises(noise_shares.ShareError, match=message):
        noise_shares.shares(run, "xdut.xota")


def test_missing_noise_vector_fails(run):
    edit(run / "noise_devices.txt", "onoise.m.xdut.xota.x5.msky130_fd_pr__nfet_01v8_lvt ",
         "onoise.m.xdut.xota.x50.msky130_fd_pr__nfet_01v8_lvt ")
    with pytest.raises(noise_shares.ShareError, match="no noise vector onoise.m.xdut.xota.x5"):
        noise_shares.shares(run, "xdut.xota")


def test_wrong_instance_path_fails(run):
    with pytest.raises(noise_shares.ShareError, match="no noise vector onoise.m.xota"):
        noise_shares.shares(run, "xota")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("3.00000000e-07", "nan", 1), "x4.msky130_fd_pr__nfet_01v8_lvt is nan"),
    (lambda text: text.replace("3.00000000e-07", "abc", 1), "is not a number"),
    (lambda text: text.splitlines()[0] + "\n", "expected a header and one row"),
    (lambda text: text + text.splitlines()[1] + "\n", "expected a header and one row"),
    (lambda text: text.rsplit(" ", 2)[0] + "\n", "names for"),
    (lambda text: "", "expected a header and one row"),
])
def test_garbled_noise_data_fails(run, garble, message):
    path = run / "noise_devices.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(noise_shares.ShareError, match=message):
        noise_shares.shares(run, "xdut.xota")


@pytest.mark.parametrize("name", ["run.sp", "cells.spice", "noise_devices.txt"])
def test_missing_file_fails(run, name, monkeypatch, capsys):
    (run / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert noise_shares.main(["noise_shares.py", "xdut.xota"]) == 1
    error = capsys.readouterr()
    assert "no such file" in error.err and error.out == ""


def test_share_above_the_total_fails(run):
    edit(run / "noise_devices.txt", "1.00000000e-06", "4.00000000e-07")
    with pytest.raises(noise_shares.ShareError, match="in all"):
        noise_shares.shares(run, "xdut.xota")


def test_usage_without_an_instance(capsys):
    assert noise_shares.main(["noise_shares.py"]) == 2
    assert "usage" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------

def test_divider_units_give_the_known_share(run):
    # live units 5, sqrt(5), sqrt(8) and sqrt(2) nV, 40 nV^2 in all; the two
    # dummies carry 9 nV each in both parts and must be left out
    figures = noise_shares.divider_share(run, "xdut.xdiv")
    assert figures["divider_nv"] == pytest.approx(math.sqrt(40), rel=1e-6)
    assert figures["divider_pct"] == pytest.approx(10.0, rel=1e-6)
    assert figures["divider_units"] == 4
    assert figures["divider_hz"] == 1e5


def test_schematic_divider_vectors(run):
    (run / "cells.spice").write_text(
        ".subckt cicro_divider TOP MID BOT\n"
        "XR1 F1 TOP BOT sky130_fd_pr__res_high_po W=5.73 L=20.8 mult=1 m=1\n"
        "XR2 MID F1 BOT sky130_fd_pr__res_high_po W=5.73 L=20.8 mult=1 m=1\n"
        "XR9 BOT BOT BOT sky130_fd_pr__res_high_po W=5.73 L=20.8 mult=1 m=1\n"
        ".ends\n")
    names = ["frequency", "onoise_spectrum", "onoise_r.xdut.xdiv.xr1.rbody", "onoise_r.xdut.xdiv.xr1.rhead",
             "onoise_r.xdut.xdiv.xr2.rbody", "onoise_r.xdut.xdiv.xr2.rhead"]
    values = [1e5, 1e-8, 3e-9, 4e-9, 0.0, 1e-9]
    (run / "noise_devices_100k.txt").write_text(" ".join(names) + "\n" + " ".join(map(str, values)) + "\n")
    figures = noise_shares.divider_share(run, "xdut.xdiv")
    assert figures["divider_nv"] == pytest.approx(math.sqrt(26), rel=1e-9)
    assert figures["divider_units"] == 2


def test_divider_figures_are_printed_with_its_instance(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert noise_shares.main(["noise_shares.py", "xdut.xota", "xdut.xdiv"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["divider_nv"]), math.sqrt(40), rel_tol=1e-5)
    assert math.isclose(float(printed["mirror_uv"]), 0.5, rel_tol=1e-5)


@pytest.mark.parametrize("old, new, message", [
    ("onoise_r.xdut.xdiv.x3.x0.rhead ", "onoise_r.xdut.xdiv.x3.x0.rheat ", "no noise vector onoise_r.xdut.xdiv.x3"),
    ("onoise_r.xdut.xdiv.x0.x0.rbody ", "onoise_r.xdut.xdiv.x9.x0.rbody ", "no noise vector onoise_r.xdut.xdiv.x0"),
    ("2.00000000e-08", "5.00000000e-09", "in all"),
])
def test_divider_data_faults_fail(run, old, new, message):
    edit(run / "noise_devices_100k.txt", old, new)
    with pytest.raises(noise_shares.ShareError, match=message):
        noise_shares.divider_share(run, "xdut.xdiv")


def test_divider_without_units_fails(run):
    text = (run / "cells.spice").read_text().replace("sky130_fd_pr__res_high_po_5p73 l=20.8", "sky130_fd_pr__cap_mim_m3_1")
    (run / "cells.spice").write_text(text)
    with pytest.raises(noise_shares.ShareError, match="no sky130_fd_pr__res_high_po unit"):
        noise_shares.divider_share(run, "xdut.xdiv")


def test_divider_data_file_missing_fails(run, monkeypatch, capsys):
    (run / "noise_devices_100k.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert noise_shares.main(["noise_shares.py", "xdut.xota", "xdut.xdiv"]) == 1
    assert "no such file" in capsys.readouterr().err
