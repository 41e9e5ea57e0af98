import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GEN = ROOT / "benches" / "gen" / "op_extracted.py"
CASE = ROOT / "tests" / "cases" / "op_extracted"


def run(tmp_path, extracted_text=None):
    extracted = CASE / "extracted.spice"
    if extracted_text is not None:
        extracted = tmp_path / "extracted.spice"
        extracted.write_text(extracted_text)
    out = tmp_path / "deck.sp"
    result = subprocess.run([sys.executable, str(GEN), str(CASE / "schematic.spice"),
                             str(extracted), str(CASE / "deck.sp"), str(out)],
                            capture_output=True, text=True)
    return result, out


def test_each_probe_maps_to_its_extracted_device(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    # xa1.xm1 drawn as two fingers with drain and source swapped: the first is taken
    assert "@n.xenv.xcore.x0.nsg13_lv_nmos[vds]" in text
    # xa2.xm1's source is an unnamed net, matched by its other terminals
    assert "@n.xenv.xcore.x4.nsg13_lv_nmos[vds]" in text
    assert "@n.xenv.xcore.x2.nsg13_lv_pmos[vds]" in text
    assert "@n.xenv.xcore.x6.nsg13_lv_pmos[vds]" in text
    assert "xenv.xcore.xa" not in text.split("do not edit", 1)[1].split(".control")[1]


@pytest.mark.parametrize("old, new, message", [
    # a device missing from the extraction
    ("X6 VDD OUT OUT VDD sg13_lv_pmos w=2u l=0.5u\n", "", "xa2.xm2 maps to 0"),
    # a device of another length does not match
    ("X2 mid mid VDD VDD sg13_lv_pmos w=2u l=0.5u", "X2 mid mid VDD VDD sg13_lv_pmos w=2u l=1u",
     "xa1.xm2 maps to 0"),
])
def test_an_unmatched_device_stops_it(tmp_path, old, new, message):
    text = (CASE / "extracted.spice").read_text()
    assert old in text
    result, out = run(tmp_path, text.replace(old, new))
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()
