from pathlib import Path

import pytest

import stability

CASES = Path(__file__).resolve().parent / "cases"


def elements(text):
    lines = text.splitlines()
    assert lines[0].startswith(".subckt core_open ") and lines[-1] == ".ends core_open"
    return lines[0].split()[2:], [line.split() for line in lines[1:-1]]


def gates(devices, net):
    return sorted(words[0] for words in devices if words[0][0] in "xX" and words[2] == net)


def test_flat_core_opens_each_loop_at_its_gates():
    ports, devices = elements(stability.open_core((CASES / "stability_core_flat.spice").read_text()))
    assert ports[:4] == ["outp", "outn", "vdd", "vss"]
    assert ports[4:] == "ncgp gncgp ncgn gncgn pcgp gpcgp pcgn gpcgn cmc gcmc nfp nfn pfp pfn".split()
    assert gates(devices, "gncgp") == ["X0", "X1"]
    assert gates(devices, "gncgn") == ["X2"]
    assert gates(devices, "gpcgp") == ["X3"] and gates(devices, "gpcgn") == ["X4"]
    assert gates(devices, "gcmc") == ["X5", "X6"]
    # The booster's own devices and the wiring stay on the driving side.
    assert ["X7", "ncgp", "xboostn_bp", "vss", "vss"] == next(words for words in devices if words[0] == "X7")[:5]
    assert ["Cw0", "ncgp", "xboostn_bp", "1e-16"] in devices
    assert ["Cw1", "ncgn", "cmc", "2e-16"] in devices


def test_schematic_core_is_flattened_with_the_extraction_names():
    _, devices = elements(stability.open_core((CASES / "stability_core_hier.spice").read_text()))
    names = {words[0]: words for words in devices}
    assert names["Xxota_MN1"][1:5] == ["outp", "gncgp", "nfp", "vss"]
    assert names["Xxota_MC2"][1:5] == ["nfn", "gcmc", "vss", "vss"]
    assert names["Xxboostn_OBP"][1:5] == ["ncgp", "xboostn_bp", "vss", "vss"]
    assert names["Xxboostn_CCP"][1:3] == ["ncgp", "vss"]
    assert len(devices) == 9


def test_missing_net_fails():
    text = (CASES / "stability_core_flat.spice").read_text().replace(" pcgn ", " pcgx ")
    with pytest.raises(stability.NetlistError, match="pcgn"):
        stability.open_core(text)


def test_foreign_device_on_an_opened_gate_fails():
    text = (CASES / "stability_core_flat.spice").read_text().replace("X7 ncgp xboostn_bp", "X7 xboostn_bp ncgp")
    with pytest.raises(stability.NetlistError, match="X7"):
        stability.open_core(text)


@pytest.mark.parametrize("text", ["", ".subckt other a b\n.ends other\n",
                                  ".subckt core a b\nX0 a ncgp\n+ b vss sg13_lv_nmos w=1u l=1u\n.ends core\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(stability.NetlistError):
        stability.open_core(text)
