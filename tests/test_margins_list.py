import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "margins.sp"
FET_MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
CORE_CELLS = ["boota_amp", "boota_booster_n", "boota_booster_p"]
# the start-up sense and kick devices switch, so they sit in triode or off by design
START_UP = {"xmsense", "xmsensep", "xmstart", "xmkick"}
GOALS = {"0", "50", "60", "100"}


class DeckError(Exception):
    pass


def spice_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_mosfets(cell):
    fets = {}
    for line in spice_lines(ROOT / "build" / "netlist" / f"{cell}.spice"):
        words = line.lower().split()
        if words[0].startswith("x") and len(words) > 5 and words[5] in FET_MODELS:
            fets[words[0]] = FET_MODELS[words[5]]
    return fets


def instances(path, subckt):
    found = {}
    inside = False
    for line in spice_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == subckt
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            found.setdefault(words[-1], []).append(words[0])
    return found


def expected_devices():
    top = instances(ROOT / "bench" / "boota_open.spice", "boota_open")
    core = instances(ROOT / "spice" / "boota_core.spice", "boota_core")
    assert len(top.get("boota_core", [])) == 1 and len(top.get("boota_bias", [])) == 1
    core_name = top["boota_core"][0]
    bias_name = top["boota_bias"][0]

    devices = {}
    for cell in CORE_CELLS:
        fets = cell_mosfets(cell)
        assert fets, f"no mosfet found in build/netlist/{cell}.spice"
        assert core.get(cell), f"{cell} is not placed in boota_core"
        for instance in core[cell]:
            for device, kind in fets.items():
                devices[f"{core_name}.{instance}.{device}"] = kind
    fets = cell_mosfets("boota_bias")
    assert fets, "no mosfet found in build/netlist/boota_bias.spice"
    assert START_UP <= set(fets), "the bias start-up devices have been renamed"
    for device, kind in fets.items():
        if device not in START_UP:
            devices[f"{bias_name}.{device}"] = kind
    return devices


def read_deck(path):
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise DeckError(f"{path} is empty")

    joined = " ".join(line[1:] if line.startswith("+") else "\n" + line for line in text.splitlines())
    match = re.search(r"^set devices = \(([^()]*)\)", joined, re.M)
    if not match:
        raise DeckError(f"{path} holds no 'set devices = ( ... )' list")
    words = match.group(1).split()
    if not words or len(words) % 4:
        raise DeckError(f"the device list in {path} is not made of name, path, type and goal entries")

    entries = [tuple(words[i:i + 4]) for i in range(0, len(words), 4)]
    for name, device, kind, goal in entries:
        if not re.fullmatch(r"[a-z0-9_]+", name, re.I):
            raise DeckError(f"'{name}' in {path} is not a name of letters, digits and underscores")
        if not re.fullmatch(r"x\w+(\.x\w+)+", device):
            raise DeckError(f"'{device}' in {path} is not an instance path")
        if kind not in ("nfet", "pfet"):
            raise DeckError(f"'{kind}' in {path} is neither nfet nor pfet (entry {name})")
        if goal not in GOALS:
            raise DeckError(f"'{goal}' in {path} is not a goal of the headroom table (entry {name})")
    return entries


@pytest.fixture(scope="module")
def listed():
    return read_deck(DECK)


def test_every_device_is_listed(listed):
    missing = sorted(set(expected_devices()) - {device for _, device, _, _ in listed})
    assert not missing, f"bench/margins.sp leaves out {', '.join(missing)}"


def test_no_device_that_does_not_exist(listed):
    unknown = sorted({device for _, device, _, _ in listed} - set(expected_devices()))
    assert not unknown, f"bench/margins.sp names devices that do not exist: {', '.join(unknown)}"


def test_types_match_the_cells(listed):
    expected = expected_devices()
    wrong = [device for _, device, kind, _ in listed if device in expected and expected[device] != kind]
    assert not wrong, f"bench/margins.sp has the wrong device type for {', '.join(wrong)}"


def test_names_and_devices_are_unique(listed):
    names = [name for name, _, _, _ in listed]
    devices = [device for _, device, _, _ in listed]
    assert len(set(names)) == len(names)
    assert len(set(devices)) == len(devices)


def test_goals_follow_the_headroom_table(listed):
    goals = {name: goal for name, _, _, goal in listed}
    assert goals["amp_xm4"] == "100" and goals["bnp_xmir1"] == "100" and goals["bpn_xmir2"] == "100"
    assert goals["amp_xm10"] == "60" and goals["bnn_xsink2"] == "60" and goals["bpp_xsrc1"] == "60"
    assert all(goals[f"amp_xm{index}"] == "0" for index in (6, 7, 8, 9))
    assert goals["amp_xm1"] == "50" and goals["bias_xmrp"] == "50"


def test_boosters_count_twice():
    devices = expected_devices()
    for cell, prefix in [("boota_booster_n", "xbn"), ("boota_booster_p", "xbp")]:
        count = len([device for device in devices if device.split(".")[1].startswith(prefix)])
        assert count == 2 * len(cell_mosfets(cell))


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("title\n.control\nop\n.endc\n.end\n", "no 'set devices"),
    ("title\n.control\nset devices = (\n+ amp_xm1 xcore.xamp.xm1 nfet\n+ )\n.endc\n", "goal entries"),
    ("title\n.control\nset devices = (\n+ amp-xm1 xcore.xamp.xm1 nfet 50\n+ )\n.endc\n", "letters, digits"),
    ("title\n.control\nset devices = (\n+ amp_xm1 xcore.xamp.xm1 nmos 50\n+ )\n.endc\n", "neither nfet nor pfet"),
    ("title\n.control\nset devices = (\n+ amp_xm1 xm1 nfet 50\n+ )\n.endc\n", "not an instance path"),
    ("title\n.control\nset devices = (\n+ amp_xm1 xcore.xamp.xm1 nfet 70\n+ )\n.endc\n", "not a goal"),
])
def test_garbled_or_missing_deck_fails(tmp_path, text, message):
    deck = tmp_path / "margins.sp"
    if text is not None:
        deck.write_text(text)
    with pytest.raises(DeckError, match=message):
        read_deck(deck)
