import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cir2sch  # noqa: E402

CELL = """.subckt demo vdd vss a y
* pair
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ; pull-down at 4 uA/um
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ; pull-up twice as wide
cwy y vss 5f ; estimated wire load
.ends
"""


def test_reads_devices_ports_and_reasons():
    name, ports, devices, notes = cir2sch.read_cell(CELL)
    assert name == "demo"
    assert ports == ["vdd", "vss", "a", "y"]
    assert notes == ["pair"]
    first, second, load = devices
    assert first[1] == ["y", "a", "vss", "vss"]
    assert first[3] == {"w": "2", "l": "0.5", "nf": "2"}
    assert second[3]["nf"] == "1"
    assert second[4] == "pull-up twice as wide"
    assert load[2] is None and load[3] == {"value": "5f"}


def test_schematic_places_symbols_labels_and_reasons():
    text = cir2sch.write_schematic(*cir2sch.read_cell(CELL), "cells/demo.cir")
    assert text.count("sky130_fd_pr/nfet_01v8.sym") == 1
    assert text.count("sky130_fd_pr/pfet_01v8.sym") == 1
    assert text.count("capa.sym") == 1
    assert "W=2 L=0.5 nf=2" in text and "W=4 L=0.5 nf=1" in text
    # four pins per mosfet and two per capacitor, each with its net label
    assert text.count("lab_pin.sym") == 10
    assert text.count("iopin.sym") == 4
    assert "pull-down at 4 uA/um" in text


def test_drain_and_source_labels_follow_the_device_order():
    text = cir2sch.write_schematic(*cir2sch.read_cell(CELL), "cells/demo.cir")
    nfet = [line for line in text.splitlines() if "nfet_01v8.sym" in line][0]
    x, y = (int(word) for word in nfet.split()[2:4])
    drain = f"C {{lab_pin.sym}} {x + 20} {y - 30} "
    source = f"C {{lab_pin.sym}} {x + 20} {y + 30} "
    assert any(line.startswith(drain) and "lab=y}" in line for line in text.splitlines())
    assert any(line.startswith(source) and "lab=vss}" in line for line in text.splitlines())


@pytest.mark.parametrize("text, message", [
    (CELL.replace(" ; pull-up twice as wide", ""), "needs its reason"),
    (CELL.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"), "has no symbol"),
    (CELL.replace(" l=0.5 ;", " ;"), "has no l"),
    (CELL.replace(".ends\n", ""), "has no .ends"),
    (CELL.replace("nf=2 ;", "nf=2 m=2 ;"), "does not carry"),
    (CELL.replace("vdd vss a y", "vdd vss a y spare"), "connects to nothing"),
    (CELL.replace("xm2 y", "xm1 y"), "named twice"),
    ("", "no .subckt"),
])
def test_rejects_a_bad_cell(text, message):
    with pytest.raises(cir2sch.CellError, match=message):
        cir2sch.read_cell(text)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert cir2sch.main(["cir2sch.py", str(tmp_path / "none.cir"), str(tmp_path / "none.sch")]) == 1
    assert "cir2sch:" in capsys.readouterr().err


@pytest.mark.parametrize("source", sorted((ROOT / "cells").glob("*.cir")), ids=lambda path: path.stem)
def test_committed_schematics_match_their_cells(source):
    committed = ROOT / "xschem" / f"{source.stem}.sch"
    assert committed.is_file(), f"{committed} is missing; run make schematics"
    expected = cir2sch.write_schematic(*cir2sch.read_cell(source.read_text(), str(source)), f"cells/{source.name}")
    assert committed.read_text() == expected, f"{committed} is stale; run make schematics"
