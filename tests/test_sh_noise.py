import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import sh_noise
from measure.sh_noise import NoiseError

BOLTZMANN = 1.380649e-23
KELVIN = 85 + 273.15
CIRCUITS = Path(__file__).parent.parent / "circuits"
NETWORK = CIRCUITS / "sh_network.spice"


def probe_deck(folder, islands, ratio, resistance="10k"):
    """Charge on the product's probe from a noisy resistor charging the xm island, or both islands at once."""
    xm, xp, common = islands
    if common:
        lines = [f"r1 drive node {resistance}", "vcharge_xm node xm 0", "vcharge_xp node xp 0"]
    else:
        lines = [f"r1 drive xm_switch {resistance}", "rxp drive xp_switch 1k noisy=0"]
        lines += ["vcharge_xm xm_switch xm 0", "vcharge_xp xp_switch xp 0"]
    lines += [f"cxm xm 0 {xm}", f"cxp xp 0 {xp}"]
    lines += sh_noise.charge_probe("xm", "xp", ratio) + sh_noise.integrator()
    text = "\n".join(["* charge probe", ".temp 85", "vdrive drive 0 0 ac 1", *lines, ".control", "set num_threads=1",
                      "set filetype=ascii", f"noise v(charge) vdrive {sh_noise.SWEEP}", "setplot noise1",
                      "write spectra_p1.raw", ".endc", ".end", ""])
    sh_noise.simulate(folder, "probe", text)
    spectrum = sh_noise.spectra(folder / "spectra_p1.raw")
    return math.sqrt(sh_noise.integrate(spectrum["frequency"], spectrum["total"])) * sh_noise.INTEGRATOR


@pytest.mark.parametrize("capacitance", [200e-15, 800e-15])
def test_resistor_charging_a_capacitor_gives_kt_c(tmp_path, capacitance):
    charge = probe_deck(tmp_path, (capacitance, 100e-15, False), 0)
    assert charge == pytest.approx(math.sqrt(BOLTZMANN * KELVIN * capacitance), rel=0.02)


def test_the_resistance_does_not_matter(tmp_path):
    low = probe_deck(tmp_path, (500e-15, 100e-15, False), 0, "1k")
    high = probe_deck(tmp_path, (500e-15, 100e-15, False), 0, "100k")
    assert high == pytest.approx(low, rel=0.02)


@pytest.mark.parametrize("xm, xp", [(600e-15, 300e-15), (300e-15, 600e-15)])
def test_a_common_noise_cancels_in_the_charge_difference(tmp_path, xm, xp):
    alone = probe_deck(tmp_path, (xm, xp, True), 0)
    assert alone == pytest.approx(math.sqrt(BOLTZMANN * KELVIN * (xm + xp)) * xm / (xm + xp), rel=0.02)
    assert probe_deck(tmp_path, (xm, xp, True), xm / xp) < 0.01 * alone
    # a wrong sign doubles it
    assert probe_deck(tmp_path, (xm, xp, True), -xm / xp) == pytest.approx(2 * alone, rel=0.02)


def test_flicker_weighting_of_a_known_one_over_f_spectrum():
    # 2 A (ln(f2/f1) - Ci(2 pi f2 T) + Ci(2 pi f1 T)), which is 2 A (0.5772 + ln(2 pi f2 T)) for f1 << 1/T << f2
    frequency = np.geomspace(1e3, 1e9, 241)
    density = 1e-12 / frequency
    assert sh_noise.weighted(frequency, density, 25e-9) == pytest.approx(11.268e-12, rel=0.005)
    assert sh_noise.weighted(frequency, density, 50e-9) == pytest.approx(12.654e-12, rel=0.005)


def test_white_noise_is_doubled_by_the_difference():
    frequency = np.geomspace(1e3, 1e9, 241)
    density = np.full_like(frequency, 1e-15)
    assert sh_noise.weighted(frequency, density) == pytest.approx(2e-15 * (1e9 - 1e3), rel=0.01)


def test_terms_are_referred_by_cs_and_the_gain():
    cs = 400e-15
    # 48 aC on the probe's 1 fF, 360 uV and 200 uV at the output, and a leak of 10 uV over 25 ns
    leak = (10e-6 * cs) ** 2 * 2 / 25e-9
    result = sh_noise.terms((48e-18 / 1e-15) ** 2, 360e-6**2, 200e-6**2, leak, cs, 4)
    assert result["p1_charge_uv"] == pytest.approx(120)
    assert result["p2_uv"] == pytest.approx(90)
    assert result["flicker_uv"] == pytest.approx(50)
    assert result["leak_uv"] == pytest.approx(10)
    assert result["noise_uv"] == pytest.approx(math.sqrt(120**2 + 90**2 + 50**2 + 10**2))
    swapped = sh_noise.terms((36e-18 / 1e-15) ** 2, 480e-6**2, 200e-6**2, leak, cs, 4)
    assert swapped["p1_charge_uv"] == pytest.approx(90)
    assert swapped["noise_uv"] == pytest.approx(result["noise_uv"])


@pytest.mark.parametrize("numbers", [(3.0, 4.0), (4.0, 3.0)])
def test_root_sum_square_in_either_order(numbers):
    assert sh_noise.root_sum_square(numbers) == pytest.approx(5.0)


def test_leak_density_from_the_output_it_drives():
    frequency = np.geomspace(1e3, 1e9, 241)
    current = 3e-29
    spectrum = {"frequency": frequency, "leak": current / (2 * np.pi * frequency * 100e-15) ** 2}
    assert sh_noise.leak_density(spectrum, 100e-15) == pytest.approx(current, rel=1e-6)


def test_each_phase_keeps_its_own_switches():
    _, lines = sh_noise.subcircuit(NETWORK.read_text(), "sh_network")
    far = {}
    p1 = sh_noise.freeze(lines, "p1", ("xm", "xp"), far)
    clocked = {line.split()[0] for line in lines if sh_noise.clock(line)}
    switches = clocked & {line.split()[0] for line in p1}
    assert switches == {"xsinp", "xsfr", "xsxm", "xsdp", "xsfdr", "xsxp", "xsload", "xinv2p"}
    # p2's complement sits high in p1, which keeps the feedback PMOS switches off
    assert [line for line in p1 if line.startswith("xinv2p ")][0].split()[2] == "0"
    # the run inverter and the ties are no switches of a phase, so they stay in both
    assert {"xinvn", "xinvp", "xtiem", "xtiep"} <= {line.split()[0] for line in p1}
    assert all(line.split()[2] == "vdda" for line in p1 if line.split()[0] in switches - {"xinv2p"})
    assert far == {"xm": "bh", "xp": "vrefl"}
    assert "vcharge_xm xm_switch xm 0" in p1
    p2 = sh_noise.freeze(lines, "p2")
    assert clocked & {line.split()[0] for line in p2} == {"xsinn", "xsfo", "xshr", "xsdn", "xsfdo", "xinv2n"}


def test_a_missing_summing_node_switch_fails():
    _, lines = sh_noise.subcircuit(NETWORK.read_text(), "sh_network")
    with pytest.raises(NoiseError):
        sh_noise.freeze([line for line in lines if not line.startswith("xsxm")], "p1", ("xm", "xp"), {})


FAKE = """.subckt ota_sh vdda vss inp inn out vbp vcp vcn
.ends
.subckt mdac vdda vss in out vrefh vrefl t0 t1 ps pse pa vbp vcp vcn
.ends
.subckt mdac_network vss in out vrefh vrefl sum dark t0 t1 ps pse pa vdda
.ends
.subckt ota_st vdda vss inp inn out vbp vcp vcn
.ends
.subckt comparator vdda vddd vss inp inn q lat vbp
.ends
.subckt restore vddd vss sh vrefh vrefl p1 p2 p2eb run hold
.ends
.subckt ladder vrefh vrefl l2 l3 l4 l5 l6 en vss
.ends
.subckt bias vdda vss en vbp vcp vcn
.ends
.subckt sh_network vss vinp vinn vrefl out xm xp p1 p1e p2 p2e run vdda
xcs1 xm bs cap_cmim w=8u l=8u
xsxm bh p1e xm vss sg13_lv_nmos w=0.5u l=0.13u
{extra}
.ends
.subckt sh_core vdda vss vinp vinn vrefl out p1 p1e p2 p2e run vbp vcp vcn
xamp vdda vss xp xm out vbp vcp vcn ota_sh
xnetwork vss vinp vinn vrefl out xm xp p1 p1e p2 p2e run vdda sh_network
.ends
"""


def run(folder, monkeypatch, netlist):
    (folder / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return sh_noise.main()


def test_a_missing_subcircuit_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, FAKE.replace("sh_network vss", "other_network vss").format(extra="")) == 1


def test_an_unparsed_line_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, FAKE.format(extra="q1 bs xm vss npn13g2")) == 1


def test_an_empty_ngspice_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sh_noise, "simulate", lambda folder, name, text: "no figures here\n")
    assert run(tmp_path, monkeypatch, FAKE.format(extra="")) == 1


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(NoiseError):
        sh_noise.simulate(tmp_path, "broken", "* broken\nr1 a 0 1k\nxmissing a 0 nothing\n.op\n.end\n")


def test_a_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError):
        sh_noise.spectra(tmp_path / "spectra_p1.raw")


@pytest.mark.parametrize("damage", ["truncate", "nan", "rename"])
def test_a_garbled_spectrum_fails(tmp_path, damage):
    charge = probe_deck(tmp_path, (500e-15, 100e-15, False), 0)
    assert charge > 0
    path = tmp_path / "spectra_p1.raw"
    text = path.read_text()
    if damage == "truncate":
        text = text[: len(text) * 2 // 3]
    if damage == "nan":
        head, _, values = text.partition("Values:")
        words = values.split("\n")
        words[5] = "\tnan"
        text = head + "Values:" + "\n".join(words)
    if damage == "rename":
        text = text.replace("onoise_spectrum", "other_spectrum")
    path.write_text(text)
    with pytest.raises(NoiseError):
        sh_noise.spectra(path)


def test_flatten_names_inner_nets_as_the_extraction_does():
    text = FAKE.format(extra="")
    flat = sh_noise.flatten(text, "sh_core")
    assert "xnetwork_xcs1 xm xnetwork_bs cap_cmim w=8u l=8u" in flat
    assert "xnetwork_xsxm xnetwork_bh p1e xm vss sg13_lv_nmos w=0.5u l=0.13u" in flat


def test_an_extracted_core_passes_unchanged():
    extracted = """.subckt sh_core vdda vss vinp vinn vrefl out p1 p1e p2 p2e run vbp vcp vcn
X0 xnetwork_bh p1e xm vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 xm xnetwork_bs cap_cmim l=8.11u w=8.11u
Cw0 xm vss 1.5e-15
.ends sh_core
"""
    assert sh_noise.flatten(extracted, "sh_core") == [
        "X0 xnetwork_bh p1e xm vss sg13_lv_nmos w=1u l=0.13u pre_layout=0",
        "X1 xm xnetwork_bs cap_cmim l=8.11u w=8.11u",
        "Cw0 xm vss 1.5e-15"]


def test_a_core_without_its_summing_nodes_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, FAKE.format(extra="").replace(" xm ", " left ")) == 1


@pytest.mark.parametrize("cell", ["mdac", "comparator", "restore", "ota_st", "bias"])
def test_a_netlist_without_a_cell_of_the_loads_fails(tmp_path, cell):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FAKE.format(extra="").replace(f".subckt {cell} ", ".subckt other "))
    with pytest.raises(NoiseError, match=f"no .subckt {cell}$"):
        sh_noise.estimate(tmp_path, tmp_path / "header.spice", netlist)


def phase_deck(phase):
    text = "\n".join((CIRCUITS / f"{cell}.spice").read_text() for cell in ("sh_core", "sh_network", "ota_sh"))
    core = (sh_noise.subcircuit(text, "sh_core")[0], sh_noise.flatten(text, "sh_core"))
    return sh_noise.deck("header.spice", "cells.spice", core, phase, 1.0)


@pytest.mark.parametrize("phase, sampling", [("p1", False), ("p2", True)])
def test_stage_1_loads_the_output_with_its_switches_frozen_for_the_phase(phase, sampling):
    text = phase_deck(phase)
    assert "cload" not in text
    assert f'.include "{sh_noise.STAGE}"' in text
    assert "vload out sh 0" in text and "xload sh vdda vddd vrefh vrefl channel_loads" in text
    _, lines = sh_noise.subcircuit(text, "channel_loads")
    levels = {line.split()[1]: line.split()[3] for line in lines if line.startswith("v")}
    stages = [line.split() for line in lines if line.split()[-1] == "stage"]
    assert len(stages) == 1
    ports, _ = sh_noise.subcircuit(sh_noise.STAGE.read_text(), "stage")
    tied = dict(zip(ports, stages[0][1:-1]))
    assert tied["in"] == "sh" and tied["vss"] == "0"
    assert tied["llow"] == "l3" and tied["lhigh"] == "l5"
    # input switches closed in p2 alone, reset closed and amplification open in both, comparators latched
    assert levels[tied["ps"]] == ("{vdd}" if sampling else "0")
    assert levels[tied["pse"]] == "{vdd}"
    assert levels[tied["pa"]] == "0"
    assert levels[tied["lat"]] == "{vddd}"
    assert levels["p1"] == ("0" if sampling else "{vdd}")
    assert "xwsh sh 0 cparasitic c=15f" in lines
    # a bias cell of its own
    assert any(line.split()[-1] == "bias" and line.split()[4:7] == ["vbp", "vcp", "vcn"] for line in lines)


def test_a_stage_port_the_loads_do_not_tie_fails():
    with pytest.raises(NoiseError):
        sh_noise.loads("p2", ["vdda", "vddd", "vss", "in", "out", "spare"])


def test_the_load_probe_reads_a_known_capacitance(tmp_path):
    lines = ["* load probe", "iqout 0 out 0 ac 0", "rout out 0 1meg", "vload out sh 0", "rswitch sh plate 2k",
             "cplate plate 0 100f", "cwire sh 0 15f", ".control", "set num_threads=1", *sh_noise.load_probe(), ".endc",
             ".end", ""]
    log = sh_noise.simulate(tmp_path, "load", "\n".join(lines))
    assert sh_noise.load_capacitance(log) == pytest.approx(115e-15, rel=0.01)


def test_a_log_without_the_load_fails():
    with pytest.raises(NoiseError):
        sh_noise.load_capacitance("load_real = 1e-6\n")


def load_spectrum(folder):
    """Two equal resistors across a capacitor, one of them inside the loads' instance."""
    lines = ["* two resistors", ".temp 85", "vdrive drive 0 0 ac 1", "rdrive drive node 1e12 noisy=0", "rs node 0 10k",
             ".subckt wall node", "rw node 0 10k", ".ends", f"{sh_noise.LOAD} node wall", "cnode node 0 500f",
             ".control", "set num_threads=1", "set filetype=ascii", f"noise v(node) vdrive {sh_noise.SWEEP}",
             "setplot noise1", "write spectra_p2.raw", ".endc", ".end", ""]
    sh_noise.simulate(folder, "two", "\n".join(lines))
    return folder / "spectra_p2.raw"


def test_the_devices_of_the_loads_are_left_out(tmp_path):
    path = load_spectrum(tmp_path)
    kept = sh_noise.spectra(path)
    every = sh_noise.spectra(path, excluded=None)
    thermal = BOLTZMANN * KELVIN / 500e-15
    assert sh_noise.integrate(every["frequency"], every["total"]) == pytest.approx(thermal, rel=0.02)
    assert sh_noise.integrate(kept["frequency"], kept["total"]) == pytest.approx(thermal / 2, rel=0.02)


def test_a_spectrum_whose_devices_miss_the_total_fails(tmp_path):
    path = load_spectrum(tmp_path)
    path.write_text(path.read_text().replace(f"onoise_r.{sh_noise.LOAD}.rw", "other_rw"))
    with pytest.raises(NoiseError):
        sh_noise.spectra(path)


def levels_log(out, xm, xp):
    return f"level_out = {out:.9e}\nlevel_xm = {xm:.9e}\nlevel_xp = {xp:.9e}\n"


@pytest.mark.parametrize("level", [0.0, 0.16])
def test_levels_at_their_targets_pass(level):
    found = sh_noise.check_levels(levels_log(0.3 + level + 0.002, 0.2995, 0.3), "p1", level)
    assert found["out"] == pytest.approx(0.302 + level)


@pytest.mark.parametrize("out, xm, xp", [(0.217, 0.3, 0.3), (0.3, 0.2884, 0.3), (0.3, 0.3, 0.367), (0.46, 0.3, 0.3)])
def test_a_level_off_its_target_fails(out, xm, xp):
    with pytest.raises(NoiseError, match="sits at"):
        sh_noise.check_levels(levels_log(out, xm, xp), "p1", 0.0)


def test_a_log_without_the_levels_fails():
    with pytest.raises(NoiseError):
        sh_noise.check_levels("level_out = 0.3\nlevel_xm = 0.3\n", "p2")


@pytest.mark.parametrize("order", [("vrefl", "top"), ("top", "vrefl")])
def test_the_worst_p1_level_is_taken_in_either_order(order):
    figures = {"vrefl": {"noise_uv": 312.4}, "top": {"noise_uv": 294.3}}
    assert sh_noise.worst_case({name: figures[name] for name in order}) == "vrefl"
    figures = {"vrefl": {"noise_uv": 287.1}, "top": {"noise_uv": 290.0}}
    assert sh_noise.worst_case({name: figures[name] for name in order}) == "top"


def test_no_level_fails():
    with pytest.raises(NoiseError):
        sh_noise.worst_case({})


def test_the_hold_path_is_not_pulled_by_a_current_and_open_across_the_sweep(tmp_path):
    # 10 nA into a node held 0.16 V above 0.3 V, with 500 fF on it
    lines = ["* hold path", "vbase base 0 0.3", "vhold hold base 0.16", f"lhold node hold {sh_noise.HOLD:g}",
             "ipull 0 node 10n ac 1", "cnode node 0 500f", ".control", "set num_threads=1", "op",
             "let level = v(node)", "print level", "ac lin 1 1k 1k", "let impedance = mag(v(node))", "print impedance",
             ".endc", ".end", ""]
    log = sh_noise.simulate(tmp_path, "hold", "\n".join(lines))
    assert sh_noise.value(log, "level") == pytest.approx(0.46, abs=1e-6)
    # the capacitor alone is 318 MOhm at 1 kHz
    assert sh_noise.value(log, "impedance") == pytest.approx(1 / (2 * math.pi * 1e3 * 500e-15), rel=0.01)


@pytest.mark.parametrize("phase", ["p1", "p2"])
def test_each_phase_holds_its_levels_through_inductors_alone(phase):
    text = phase_deck(phase)
    assert "1e9 noisy=0" not in text and not any(line.startswith("rdc") for line in text.split("\n"))
    holds = [line for line in text.split("\n") if line.startswith("lhold")]
    assert len(holds) == (1 if phase == "p1" else 2)
    assert all(line.split()[-1] == f"{sh_noise.HOLD:g}" for line in holds)
    assert "print level_out level_xm level_xp" in text


@pytest.mark.parametrize("phase, held", [("p1", False), ("p2", True)])
def test_the_p2_deck_holds_the_load_plate(phase, held):
    lines = phase_deck(phase).split("\n")
    plates = [line for line in lines if line.startswith("lplate")]
    assert plates == ([f"lplate xnetwork_bl vrefl {sh_noise.HOLD:g}"] if held else [])


def test_a_core_without_the_load_plate_fails():
    text = "\n".join((CIRCUITS / f"{cell}.spice").read_text() for cell in ("sh_core", "sh_network", "ota_sh"))
    text = re.sub(r"\bbl\b", "plate", text)
    core = (sh_noise.subcircuit(text, "sh_core")[0], sh_noise.flatten(text, "sh_core"))
    with pytest.raises(NoiseError, match="no net xnetwork_bl"):
        sh_noise.deck("header.spice", "cells.spice", core, "p2", 1.0)
