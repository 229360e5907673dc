import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "emmpipe_correct.sv"
PERIOD = 50e-9
FIRST_RISE = 10e-9  # rising edges of the cosim deck's clock
HALF = 0.6


def run(command, folder, minutes=2):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    assert done.returncode == 0, f"{' '.join(map(str, command))} failed:\n{done.stdout}\n{done.stderr}"
    return done.stdout + done.stderr


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    """The vvp file that the benches load, built from source by mk/rtl.mk in a scratch copy."""
    folder = tmp_path_factory.mktemp("rtl")
    for part in ("rtl", "mk"):
        shutil.copytree(ROOT / part, folder / part)
    (folder / "Makefile").write_text("include mk/rtl.mk\n")
    log = run(["make", "build/emmpipe_correct.vvp"], folder)
    assert "warning" not in log.lower(), log
    return folder / "build" / "emmpipe_correct.vvp"


def test_synthesis_has_only_flops_and_gates(tmp_path):
    if not shutil.which("yosys"):
        pytest.skip("yosys is not installed")
    log = run(["yosys", "-p", f"read_slang {RTL}; synth -top emmpipe_correct; stat"], tmp_path)
    cells = dict((kind, int(count)) for count, kind in re.findall(r"(?m)^\s+(\d+)\s+(\$_\w+)$", log.split("Printing statistics")[-1]))
    flops = {kind: count for kind, count in cells.items() if "DFF" in kind}
    # 2 + 4 bits on the falling edge, 3 + 5 on the rising edge, all with an asynchronous reset to 0
    assert flops == {"$_DFF_NN0_": 6, "$_DFF_PN0_": 8}
    assert not any("DLATCH" in kind for kind in cells)


def cosim_deck(folder, program):
    """The deck and benches/correct.inc as signoff would run them, with $ROOT filled in and the program built here."""
    include = (ROOT / "benches" / "correct.inc").read_text()
    assert '"$ROOT/build/emmpipe_correct.vvp"' in include
    include = include.replace("$ROOT/build/emmpipe_correct.vvp", str(program)).replace("$ROOT", str(ROOT))
    (folder / "correct.inc").write_text(include)
    deck = (CASES / "correct_cosim.sp").read_text()
    deck = deck.replace("$ROOT/benches/correct.inc", "correct.inc").replace("$ROOT", str(ROOT))
    (folder / "correct_cosim.sp").write_text(deck)


def test_cosim_codes(tmp_path, program):
    if str(tmp_path) != str(tmp_path).lower():
        pytest.skip("ngspice lowers the case of a path in sim_args")
    cosim_deck(tmp_path, program)
    log = run(["ngspice", "-b", "correct_cosim.sp"], tmp_path)
    assert not re.search(r"(?im)^\s*(error|fatal)\b", log), log
    table = np.loadtxt(tmp_path / "correct_cosim.txt", skiprows=1)
    names = (tmp_path / "correct_cosim.txt").read_text().split("\n", 1)[0].split()
    column = {name: table[:, index] for index, name in enumerate(names)}
    time = column["time"]

    def high(name, at):
        return int(np.interp(at, time, column[f"v({name})"]) > HALF)

    def code(at):
        return sum(high(f"code{bit}", at) << bit for bit in range(5))

    def rise(n):
        return FIRST_RISE + n * PERIOD

    # expected codes from the driven decisions at the middle of their windows
    seen, compared = set(), 0
    for n in range(60):
        stage1 = high("s1_1", rise(n + 1.5)) + high("s1_0", rise(n + 1.5))
        stage2 = high("s2_1", rise(n + 2)) + high("s2_0", rise(n + 2))
        stage3 = high("s3_1", rise(n + 2.5)) + high("s3_0", rise(n + 2.5))
        flash = high("f2", rise(n + 3)) + high("f1", rise(n + 3)) + high("f0", rise(n + 3))
        expected = 8 * stage1 + 4 * stage2 + 2 * stage3 + flash
        assert code(rise(n + 3) + 2e-9) == expected, f"sample {n} just after t(n+3)"
        assert code(rise(n + 4) - 1e-9) == expected, f"sample {n} just before t(n+4)"
        seen.add(expected)
        compared += 1
    assert compared == 60
    assert {0, 31} <= seen and len(seen) >= 29
