import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gainmatch.measure import MeasurementError
from gainmatch.model import (
    Amplifier, Blocks, Errors, Kit, Mirror, ModelError, Pnp, read_blocks, resistor_scale, resistor_tc,
    root_sum_square, sheet_resistance, silicon, solve, string_sigma, unit_sigma,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RECORDED = CASES / "model_tt_0c"

# ideal pnps: VEB = n VT ln(I / Is), Q2 of 24 units
N_VT = 0.0265
IS = 1e-17
I2 = 100e-9
R1 = N_VT * math.log(72) / I2
R2 = 2.7e6
R3 = 2.6e6
KNOWN_VREF = 0.5678102807


def amplifier(offset):
    differential = np.linspace(-0.15, 0.15, 13)
    return Amplifier(differential, 0.9 + 1e7 * (differential - offset))


def ideal_blocks(vos_err=0.0, vos_vbe=0.0, a1=1.0, divider_current=0.0):
    current = np.geomspace(10e-9, 1e-6, 40)
    gate = np.linspace(0, 1.8, 91)
    reference = 300e-9 * (1 - gate / 1.8)
    ones = np.ones(gate.size)
    return Blocks(
        temperature=27.0,
        pnp=Pnp(current, N_VT * np.log(current / IS), N_VT * np.log(current / (24 * IS))),
        r1=R1, r2=R2, r3=R3,
        core_mirror=Mirror(gate, reference, {"m": 3 * ones, "a1": a1 * ones}),
        output_mirror=Mirror(gate, reference, {"a2": ones}),
        error_amplifier=amplifier(vos_err),
        vbe_amplifier=amplifier(vos_vbe),
        fraction=0.5,
        divider_current=divider_current,
    )


def test_known_answer():
    solution = solve(ideal_blocks())
    assert solution.i2 == pytest.approx(I2, rel=1e-6)
    assert solution.dv == pytest.approx(N_VT * math.log(72), abs=1e-7)
    assert solution.veb1 == pytest.approx(N_VT * math.log(3 * I2 / IS), abs=1e-7)
    assert solution.vref == pytest.approx(KNOWN_VREF, abs=1e-6)
    assert solution.ptat + solution.ctat == pytest.approx(solution.vref, abs=1e-12)


@pytest.mark.parametrize("first, second", [("r1", "r3"), ("r2", "r3"), ("r1", "r2")])
def test_swapped_resistors_miss_the_known_answer(first, second):
    blocks = ideal_blocks()
    swapped = replace(blocks, **{first: getattr(blocks, second), second: getattr(blocks, first)})
    assert abs(solve(swapped).vref - KNOWN_VREF) > 3e-3


def test_error_amplifier_offset_raises_vref_through_r1():
    # Q1 and Q2 move together, so the offset drives I2 through R1 alone, and VEB1 follows I1
    step = 1e-3
    expected = R3 * step / R1 + R3 / R2 * 0.5 * N_VT * math.log(1 + step / (R1 * I2))
    moved = solve(ideal_blocks(vos_err=step)).vref - KNOWN_VREF
    assert moved == pytest.approx(expected, rel=1e-3)
    assert solve(ideal_blocks(vos_err=-step)).vref < KNOWN_VREF


def test_vbe_amplifier_offset_raises_vref_through_r2():
    step = 1e-3
    moved = solve(ideal_blocks(vos_vbe=step)).vref - KNOWN_VREF
    assert moved == pytest.approx(R3 / R2 * step, rel=1e-3)


def test_mirror_ratio_scales_the_ptat_term():
    nominal = solve(ideal_blocks())
    raised = solve(ideal_blocks(a1=1.01))
    assert raised.ptat == pytest.approx(1.01 * nominal.ptat, rel=1e-6)
    assert raised.ctat == pytest.approx(nominal.ctat, rel=1e-9)


def test_divider_current_comes_out_of_q1():
    nominal = solve(ideal_blocks())
    loaded = solve(ideal_blocks(divider_current=3e-9))
    assert loaded.i1 == pytest.approx(3 * loaded.i2 - 3e-9, rel=1e-9)
    assert loaded.dv < nominal.dv and loaded.vref < nominal.vref


def test_saturation_current_errors_have_opposite_signs():
    blocks = ideal_blocks()
    q1 = solve(blocks, errors=Errors(is_q1=0.01)).vref - KNOWN_VREF
    q2 = solve(blocks, errors=Errors(is_q2=0.01)).vref - KNOWN_VREF
    assert q1 < 0 < q2


def test_card_coefficient_at_two_kilohm():
    # R(70 C) / R(25 C) = 0.894 and R(0 C) / R(25 C) = 1.063 at 2 kOhm/sq
    assert resistor_scale(70, -2.47e-3, 2.7e-6) == pytest.approx(0.894, abs=5e-4)
    assert resistor_scale(0, -2.47e-3, 2.7e-6) == pytest.approx(1.063, abs=5e-4)
    assert resistor_scale(25, -2.47e-3, 2.7e-6) == 1


def test_silicon_at_the_card_temperature_is_the_simulation():
    blocks = replace(ideal_blocks(), temperature=25.0)
    assert silicon(blocks, -2.47e-3, 2.7e-6).vref == solve(blocks).vref


def test_card_parsing():
    card = ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25\n"
    assert resistor_tc(card, 2000.0) == pytest.approx((-2.47e-3, 2.7e-6, 25.0))
    assert resistor_tc(card, 2300.0)[0] == pytest.approx(-2.62e-3)
    high = ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)\n"
    assert sheet_resistance(high, 1.0) == pytest.approx(2300.0)
    with pytest.raises(ModelError):
        resistor_tc(card.replace("tc1", "tc9"), 2000.0)
    with pytest.raises(ModelError):
        sheet_resistance("* nothing here\n", 1.0)


def test_kit_from_a_header_without_resistor_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param corner_factor=1\n")
    with pytest.raises(ModelError):
        Kit.from_header(header)


def test_recorded_blocks_give_the_recorded_figure():
    # blocks of a model run at tt and 0 C, which printed 600.0556 and 599.4455 mV
    blocks = read_blocks(RECORDED, 0.0)
    assert solve(blocks).vref * 1e3 == pytest.approx(600.0556, abs=2e-3)
    assert silicon(blocks, -2.47e-3, 2.7e-6).vref * 1e3 == pytest.approx(599.4455, abs=2e-3)


@pytest.mark.parametrize("missing", ["pnp.dat", "mirrors.dat", "mirrors.log", "divider.log", "amplifiers.dat"])
def test_missing_block_result_fails(tmp_path, missing):
    folder = tmp_path / "run"
    shutil.copytree(RECORDED, folder)
    (folder / missing).unlink()
    with pytest.raises(MeasurementError):
        read_blocks(folder, 0.0)


def test_garbled_block_results_fail(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RECORDED, folder)
    lines = (folder / "amplifiers.dat").read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    (folder / "amplifiers.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_blocks(folder, 0.0)

    shutil.copy(RECORDED / "amplifiers.dat", folder)
    (folder / "mirrors.log").write_text((RECORDED / "mirrors.log").read_text().replace("r2_ohm = ", "r2_ohm = nan"))
    with pytest.raises(MeasurementError):
        read_blocks(folder, 0.0)


def test_block_results_that_make_no_sense_fail():
    blocks = ideal_blocks()
    current = blocks.pnp.current
    with pytest.raises(ModelError):
        Pnp(current, blocks.pnp.veb1[::-1], blocks.pnp.veb2)
    with pytest.raises(ModelError):
        Pnp(current, blocks.pnp.veb2, blocks.pnp.veb1)
    with pytest.raises(ModelError):
        replace(blocks, fraction=0.9)
    with pytest.raises(ModelError):
        replace(blocks, r3=-R3)
    with pytest.raises(ModelError):
        solve(replace(blocks, r1=1e6 * R1))


def test_noisy_pnp_sweep_fails():
    # 40 uV of alternating error, as an unconverged sweep left once
    blocks = ideal_blocks()
    current = blocks.pnp.current
    wobble = 40e-6 * (-1.0) ** np.arange(current.size)
    with pytest.raises(ModelError, match="smooth"):
        Pnp(current, blocks.pnp.veb1 + wobble, blocks.pnp.veb2)


def test_amplifier_must_cross_its_output_once():
    differential = np.linspace(-0.01, 0.01, 5)
    with pytest.raises(ModelError):
        Amplifier(differential, np.array([0.1, 0.9, 0.1, 0.9, 0.1])).offset(0.5)
    assert Amplifier(differential, 0.5 + 10 * differential).offset(0.55) == pytest.approx(0.005)


def test_mismatch_arithmetic():
    # a unit with gm R of 0.5 from 10 segments
    assert unit_sigma(1e-6, 1e-7, 0, 5e4, 0.01, 10) == pytest.approx(0.05 * 0.01 * math.sqrt(10))
    assert unit_sigma(1e-6, 1e-7, 1e-3, 0, 0, 10) == pytest.approx(0.01)
    assert string_sigma([100] * 4, lambda length: 0.02, lambda length: length) == pytest.approx(0.01)
    assert root_sum_square([3, 4]) == 5


def run_bench(environment):
    return subprocess.run(
        [sys.executable, "benches/model.py"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120
    )


def test_bench_without_its_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_bench(environment)
    assert result.returncode != 0 and "model:" in result.stderr


def test_bench_fails_when_a_simulation_fails(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        pytest.fail(f"no kit at {kit}")
    includes = [
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice", "continuous/models_global.spice",
        "continuous/models_resistors.spice",
    ]
    header = tmp_path / "header.spice"
    header.write_text(".param corner_factor=1\n" + "".join(f".include {kit / path}\n" for path in includes))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(
        os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8",
    )
    result = run_bench(environment)
    assert result.returncode != 0
    assert "ngspice failed on pnp.sp" in result.stderr
    assert "vref_error_mv" not in result.stdout


def test_box_header_moves_only_the_temperature(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    from model import SimulationError, header_at

    header = tmp_path / "header.spice"
    header.write_text("* tt temp=27\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    folder = tmp_path / "temp_0"
    folder.mkdir()
    assert header_at(header, folder, 0).read_text() == "* tt temp=27\n.option seed=1\n.temp 0\n.param vdd=1.8\n"
    header.write_text(".temp 27\n.temp 70\n")
    with pytest.raises(SimulationError):
        header_at(header, folder, 0)
