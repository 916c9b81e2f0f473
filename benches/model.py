"""The model's blocks, simulated at the corner and temperature that sign-off sets, and
the whole reference at the same point.

    python3 benches/model.py              (a command bench: $SIGNOFF_DIR, _HEADER, _NETLIST)
    python3 benches/model.py --blocks     the blocks alone, for records over a grid
    python3 benches/model.py --records    the blocks, then the mismatch and noise terms
    python3 benches/model.py --box        the blocks from 0 to 70 C, and both box coefficients

Each block is one small deck on the cells of $SIGNOFF_NETLIST, so the drawn cells are
their extracted netlists exactly as in the other benches.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scipy.optimize import brentq

from gainmatch.measure import box_tc_ppm, read_log_value, read_wrdata
from gainmatch.model import (
    Amplifier, Kit, Mirror, ModelError, Pnp, noise_terms, read_blocks, root_sum_square, sigma_terms, silicon, solve, string_sigma, thermal, unit_sigma,
)
from noise import restore_noise

HEAD = """gainmatch model: {title}
.include {header}
.include {netlist}
vsupply vdd 0 {vdd}
"""

PNP = HEAD + """
* pnp pair at equal emitter currents, mirrors off
xpnp vdd 0 vdd pnp_ve1 pnp_vr1 pnp_e2 pnp_iptat gm_core
vpnp_vr1 pnp_vr1 0 0
vpnp_iptat pnp_iptat 0 0
iq1 0 q1feed dc 100n
vq1 q1feed pnp_ve1 0
fq2 0 pnp_e2 vq1 1

.control
dc iq1 20n 800n 20n
wrdata pnp.dat v(pnp_ve1) v(pnp_e2)
.endc
.end
"""

# Strings that carry no current make newton chatter at the kit's abs() in the resistor
# model, which left tens of microvolts of noise on the pnp curves when this block
# shared their sweep.
RESISTORS = HEAD + """
* output mirror off
xres vdd 0 vdd res_vr2 res_vref res_vr1 res_e2 gm_outmirror
vres_vr1 res_vr1 0 {vr1}
vres_e2 res_e2 0 {e2}
vres_vr2 res_vr2 0 {vr2}
vres_vref res_vref 0 {vref}

.control
op
let r1 = ({vr1} - {e2}) / -i(vres_vr1)
let r2 = {vr2} / -i(vres_vr2)
let r3 = {vref} / -i(vres_vref)
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
echo "r3_ohm = $&r3"
.endc
.end
"""

MIRRORS = HEAD + """
* both mirrors on one gate sweep, drains at their operating voltages
vgate gate 0 {vdd}
xcm vdd 0 gate cm_ve1 cm_vr1 cm_e2 cm_iptat gm_core
vcm_ve1 cm_ve1 0 {ve1}
vcm_vr1 cm_vr1 0 {vr1}
vcm_e2 cm_e2 0 {e2}
vcm_iptat cm_iptat 0 {vref}
xom vdd 0 gate om_vr2 om_vref om_vr1 om_e2 gm_outmirror
vom_vr2 om_vr2 0 {vr2}
vom_vref om_vref 0 {vref}
vom_vr1 om_vr1 0 {vr1}
vom_e2 om_e2 0 {e2}

.control
dc vgate {gate_low} {vdd} 20m
wrdata mirrors.dat i(vcm_ve1) i(vcm_vr1) i(vcm_iptat) i(vom_vr2) i(vom_vref)

* every unit is off at the top of the sweep, so the sources carry only the resistors
let r1_branch = i(vom_vr1)
let r2_branch = i(vom_vr2)
let r3_branch = i(vom_vref)
let top = length(r1_branch) - 1
let r1 = ({vr1} - {e2}) / -r1_branch[top]
let r2 = {vr2} / -r2_branch[top]
let r3 = {vref} / -r3_branch[top]
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
echo "r3_ohm = $&r3"
.endc
.end
"""

# The timer is a latch, whose .op found a false root of the leak string at fast and 5 C
# (timing at -1.1 V) with the equaliser on, so enable is held low, as after start-up.
DIVIDER = HEAD + """
xdv vdd 0 dv_ve1 dv_vdiv dv_count dv_reset 0 dv_enable gm_divider
vdv_ve1 dv_ve1 0 {ve1}
vdv_count dv_count 0 0
vdv_reset dv_reset 0 0
vdv_enable dv_enable 0 0

.control
op
let idiv = -i(vdv_ve1)
echo "ve1_v = $&v(dv_ve1)"
echo "vdiv_v = $&v(dv_vdiv)"
echo "idiv_a = $&idiv"
.endc
.end
"""

AMPLIFIERS = HEAD + """
* each amplifier held by a servo at a set output, as its loop holds it; a sweep
* of its input is too steep to cross its output only once. A servo gain of 100 and
* steps of 25 mV let newton fall onto a false root of the error amplifier, whose
* output is its own bias, at sf_cold and 0 c.
vshift shift 0 0

* error amplifier, its output its own bias as in the loop
vea_set ea_set shift {vg}
xea vdd 0 ea_inp ea_inn ea_out ea_out gm_ota_err
vea_inn ea_inn 0 {ve1}
eea ea_inp ea_inn ea_set ea_out 10

* vbe amplifier at the core's vg
vva_set va_set shift {vg2}
xva vdd 0 va_inp va_inn va_out va_vg va_count 0 0 va_limit va_nbias va_pbias gm_ota_vbe
vva_inn va_inn 0 {vdiv}
eva va_inp va_inn va_set va_out 10
vva_vg va_vg 0 {vg}
vva_count va_count 0 0
.nodeset v(ea_out)={vg} v(va_out)={vg2}

.control
dc vshift -150m 150m {step}
wrdata amplifiers.dat v(ea_inp,ea_inn) v(ea_out) v(va_inp,va_inn) v(va_out)
.endc
.end
"""

CIRCUIT = """gainmatch model: the whole reference at the same point
.include {header}
.include {netlist}
.include {root}/circuits/gm_top.spice
.include {root}/benches/supervisor_input.spice

* flat, so that the transient starts at the operating point; a start from zero
* switches it to a 10 us ramp
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input

.control
* The settled end of a transient from the operating point, where that is a running
* core with the equaliser let go. Where newton lands on a false root of the kit's
* resistor model instead, the run starts from zero on the ramp and lasts twice the op
* bench's, because the divider's last fraction of a millivolt still drains at 800 us
* at 0 C and the comparison wants the settled value.
op
let vref_start = v(vref)
let dv_start = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
let enable_start = v(xdut.xloop.enable)
if abs(vref_start - 0.6) lt 0.018 and dv_start gt 0.05 and enable_start lt 0.1
  tran 1u 200u
else
  echo "model: no running core at the operating point (vref $&vref_start V), so from zero"
  alter vsupply pwl = [ 0 0 10u {vdd} ]
  tran 0.5u 1.6m uic
end
let last = length(time) - 1
let stop = time[last]
let end_from = stop - 20u
let late_from = stop - 120u
let late_to = stop - 100u
meas tran vref_end avg v(vref) from=$&end_from to=$&stop
meas tran vref_late avg v(vref) from=$&late_from to=$&late_to
meas tran ve1_end avg v(xdut.xloop.ve1) from=$&end_from to=$&stop
meas tran e2_end avg v(xdut.xloop.e2) from=$&end_from to=$&stop
meas tran vr1_end avg v(xdut.xloop.vr1) from=$&end_from to=$&stop
meas tran vdiv_end avg v(xdut.xloop.vdiv) from=$&end_from to=$&stop
meas tran vr2_end avg v(xdut.xloop.vr2) from=$&end_from to=$&stop
meas tran vg_end avg v(xdut.vg) from=$&end_from to=$&stop
meas tran vg2_end avg v(xdut.vg2) from=$&end_from to=$&stop
if abs(vref_end - 0.6) lt 0.018 and abs(vref_end - vref_late) lt 2e-4 * vref_end
  echo "circuit_vref = $&vref_end"
  echo "circuit_ve1 = $&ve1_end"
  echo "circuit_e2 = $&e2_end"
  echo "circuit_vr1 = $&vr1_end"
  echo "circuit_vdiv = $&vdiv_end"
  echo "circuit_vr2 = $&vr2_end"
  echo "circuit_vg = $&vg_end"
  echo "circuit_vg2 = $&vg2_end"
else
  echo "model: the whole reference has not settled: vref $&vref_end V, 100 us earlier $&vref_late V"
end
.endc
.end
"""

THERMOMETER = HEAD + """
btemperature thermometer 0 v=temper

.control
op
echo "temperature_c = $&v(thermometer)"
.endc
.end
"""

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    pass


class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.common = {"header": header, "netlist": netlist, "vdd": vdd, "root": Path.cwd()}
        (folder / ".spiceinit").write_text(SPICEINIT)

    def run(self, name, template, **values):
        deck = self.folder / f"{name}.sp"
        deck.write_text(template.format(title=name.replace("_", " "), **{**self.common, **values}))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = self.folder / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\s*error", log.read_text(), re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"ngspice failed on {deck.name}, see {log.name}")
        return log


def first_guess(temperature):
    # voltages for the first resistor deck; only the coarse solve for ve1 and e2 uses them
    ve1 = 0.70 - 1.8e-3 * (temperature - 27)
    return {"ve1": ve1, "vr1": ve1, "e2": ve1 - 0.115, "vr2": ve1 / 2, "vref": 0.6}


def mirror_blocks(runner, voltages):
    runner.run("mirrors", MIRRORS, gate_low=round(runner.common["vdd"] - 1.7, 3), **voltages)


def divider_block(runner, ve1):
    runner.run("divider", DIVIDER, ve1=ve1)


def characterise(runner, temperature):
    """Every block, each at the operating voltages that the previous ones predict."""
    guess = first_guess(temperature)
    runner.run("pnp", PNP)
    current, (veb1, veb2) = read_wrdata(runner.folder / "pnp.dat", vectors=2)
    pnp = Pnp(current, veb1, veb2)
    r1 = read_log_value(runner.run("resistors", RESISTORS, **guess), "r1_ohm")

    # the core alone, with ideal ratios, places ve1, e2 and I2
    i2 = brentq(lambda i2: i2 * r1 - (pnp.q1(3 * i2) - pnp.q2(i2)), pnp.current[0] * 1.01, pnp.current[-1] / 3.5)
    ve1 = pnp.q1(3 * i2)
    voltages = {"ve1": ve1, "vr1": ve1, "e2": pnp.q2(i2), "vr2": ve1 / 2, "vref": 0.6}
    mirror_blocks(runner, voltages)
    divider_block(runner, ve1)

    # the amplifiers at the outputs that the mirrors need for these currents
    gate, (_, m2, _, m4, _) = read_wrdata(runner.folder / "mirrors.dat", vectors=5)
    vdiv = read_log_value(runner.folder / "divider.log", "vdiv_v")
    r2 = read_log_value(runner.folder / "mirrors.log", "r2_ohm")
    vg, _ = Mirror(gate, m2 - m2[-1], {}).at(i2)
    vg2, _ = Mirror(gate, m4 - m4[-1], {}).at(vdiv / r2)
    amplifier_block(runner, ve1=ve1, vdiv=vdiv, vg=vg, vg2=vg2)
    return read_blocks(runner.folder, temperature)


def amplifier_block(runner, **values):
    # gmin stepping can fail at one point of the servo sweep (tt, 65 C, 10 mV steps) or
    # land on a false root there (the VBE amplifier at slow, 30 C), and other steps pass
    # there; the second and last try takes 5 mV
    try:
        runner.run("amplifiers", AMPLIFIERS, step="10m", **values)
        _, (error_in, error_out, vbe_in, vbe_out) = read_wrdata(runner.folder / "amplifiers.dat", vectors=4)
        Amplifier(error_in, error_out)
        Amplifier(vbe_in, vbe_out)
    except (SimulationError, ModelError) as error:
        print(f"model: {error}; trying 5 mV steps", file=sys.stderr)
        for name in ("amplifiers.log", "amplifiers.dat"):
            if (runner.folder / name).exists():
                (runner.folder / name).rename(runner.folder / name.replace(".", "_10mv."))
        runner.run("amplifiers", AMPLIFIERS, step="5m", **values)


# mismatch sensitivities

FET = re.compile(r"^(?P<name>x\S+)\s+(?P<drain>\S+)\s+(?P<gate>\S+)\s+\S+\s+\S+\s+(?P<model>sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\s.*?\bw=(?P<w>[0-9.]+)\s+l=(?P<l>[0-9.]+)")


def subcircuit(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no subcircuit {cell}")
    return match.group(0)


def fets(body, models=None):
    found = []
    for line in body.splitlines():
        match = FET.match(line.strip())
        if match and (models is None or match["model"] in models):
            found.append((match["name"], match["model"], float(match["w"]), float(match["l"])))
    if not found:
        raise SimulationError("no fet found in the subcircuit")
    return found


def shifted(body, cell, device, copy):
    """The cell renamed, with 1 mV in series with one device's gate."""
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = copy
            line = " ".join(fields)
        elif fields and fields[0] == device:
            gate = fields[2]
            fields[2] = f"{device}_shifted"
            line = " ".join(fields) + f"\nv{device}_shift {device}_shifted {gate} 1m"
        lines.append(line)
    if not any(line.startswith(f"v{device}_shift") for text in lines for line in text.splitlines()):
        raise SimulationError(f"no device {device} in {cell}")
    return "\n".join(lines)


def sensitivity_deck(root, values):
    """Every fet of both amplifiers and of the divider's diodes, one copy each."""
    sources = {cell: subcircuit((root / "circuits" / f"{cell}.spice").read_text(), cell) for cell in ("gm_ota_err", "gm_ota_vbe", "gm_divider")}
    lvt = {"sky130_fd_pr__pfet_01v8_lvt"}
    groups = {
        "vos_err": ("gm_ota_err", fets(sources["gm_ota_err"])),
        "vos_vbe": ("gm_ota_vbe", fets(sources["gm_ota_vbe"])),
        "vdiv": ("gm_divider", fets(sources["gm_divider"], lvt)),
    }
    cells, instances, probes, nodesets = [], [], [], []
    for group, (cell, devices) in groups.items():
        for device in [None] + [device[0] for device in devices]:
            tag = f"{group}_{device or 'nominal'}"
            copy = f"{cell}_{device or 'nominal'}"
            cells.append(shifted(sources[cell], cell, device, copy) if device else sources[cell].replace(f".subckt {cell}", f".subckt {copy}", 1))
            if group == "vos_err":
                instances += [
                    f"x{tag} vdd 0 {tag}_inp {tag}_inn {tag}_out {tag}_out {copy}",
                    f"v{tag}_inn {tag}_inn 0 {values['ve1']}",
                    f"e{tag} {tag}_inp {tag}_inn {tag}_set {tag}_out 10",
                    f"v{tag}_set {tag}_set 0 {values['vg']}",
                ]
                probes.append((tag, f"v({tag}_inp) - v({tag}_inn)"))
                nodesets.append(f"v({tag}_out)={values['vg']}")
            elif group == "vos_vbe":
                instances += [
                    f"x{tag} vdd 0 {tag}_inp {tag}_inn {tag}_out {tag}_vg {tag}_count 0 0 {tag}_limit {tag}_nbias {tag}_pbias {copy}",
                    f"v{tag}_inn {tag}_inn 0 {values['vdiv']}",
                    f"e{tag} {tag}_inp {tag}_inn {tag}_set {tag}_out 10",
                    f"v{tag}_set {tag}_set 0 {values['vg2']}",
                    f"v{tag}_vg {tag}_vg 0 {values['vg']}",
                    f"v{tag}_count {tag}_count 0 0",
                ]
                probes.append((tag, f"v({tag}_inp) - v({tag}_inn)"))
                nodesets.append(f"v({tag}_out)={values['vg2']}")
            else:
                instances += [
                    f"x{tag} vdd 0 {tag}_ve1 {tag}_vdiv {tag}_count {tag}_reset 0 {tag}_enable {copy}",
                    f"v{tag}_ve1 {tag}_ve1 0 {values['ve1']}",
                    f"v{tag}_count {tag}_count 0 0",
                    f"v{tag}_enable {tag}_enable 0 0",
                    f"v{tag}_reset {tag}_reset 0 0",
                ]
                probes.append((tag, f"v({tag}_vdiv)"))
                nodesets.append(f"v(x{tag}.timing)={values['vdd']}")
    control = ["op"] + [line for tag, expression in probes for line in (f"let {tag} = {expression}", f'echo "{tag} = $&{tag}"')]
    deck = "\n".join(cells + instances + [".nodeset " + " ".join(nodesets), ".control"] + control + [".endc", ".end", ""])
    return deck, {group: [device for device in devices] for group, (cell, devices) in groups.items()}


SENSITIVITIES = HEAD + """
{body}"""


def offset_sigmas(runner, values, kit):
    """sigma of each amplifier's offset and of vdiv from every fet's threshold draw."""
    body, groups = sensitivity_deck(Path.cwd(), dict(values, vdd=runner.common["vdd"]))
    log = runner.run("sensitivities", SENSITIVITIES, body=body)
    sigmas, shares = {}, {}
    for group, devices in groups.items():
        nominal = read_log_value(log, f"{group}_nominal")
        total = 0.0
        for name, model, width, length in devices:
            slope = (read_log_value(log, f"{group}_{name}") - nominal) / 1e-3
            share = slope * kit.vth_sigma(model, width, length)
            shares[f"{group}:{name}"] = share
            total += share * share
        sigmas[group] = math.sqrt(total)
    return sigmas, shares


def mismatch_sigmas(blocks, solution, kit, amplifier_sigmas, root):
    """One sigma for each field of the model's Errors, from the kit's figures."""
    core = (root / "circuits" / "gm_core.spice").read_text()
    output = (root / "circuits" / "gm_outmirror.spice").read_text()
    count = lambda pattern, text: len(re.findall(pattern, text, re.MULTILINE))
    lengths = lambda string: [float(length) for length in re.findall(rf"^x{string}_\d+\s.*?\bl=([0-9.]+)", output, re.MULTILINE)]

    # every string is of the 1.41 um segment, whose body the kit scales by l - 0.0592
    width = 1.41
    effective = lambda length: length - 0.0592
    r1_lengths = lengths("r1")
    if not r1_lengths or len(set(r1_lengths)) != 1:
        raise SimulationError("R1 must be a string of equal segments")
    segment = blocks.r1 / len(r1_lengths)
    segment_sigma = kit.segment_sigma(width, r1_lengths[0])

    q2_units = count(r"^xq2_\d+\s", core)
    _, model, unit_width, unit_length = fets(subcircuit(core, "gm_core"))[0]
    vth = kit.vth_sigma(model, unit_width, unit_length)
    core_unit = unit_sigma(blocks.core_mirror.conductance(solution.i2), solution.i2, vth, segment, segment_sigma, count(r"^xm2_r\d+\s", core))
    output_unit = unit_sigma(blocks.output_mirror.conductance(solution.i4), solution.i4, vth, segment, segment_sigma, count(r"^xrd4_\d+\s", output))
    string = lambda name: string_sigma(lengths(name), lambda length: kit.segment_sigma(width, length), effective)
    is_sigma = kit.mismatch["sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"]
    if q2_units == 0:
        raise SimulationError("no Q2 unit found in gm_core")
    return {
        "is_q1": is_sigma,
        "is_q2": is_sigma / math.sqrt(q2_units),
        "unit_m1": core_unit / math.sqrt(count(r"^xm1[a-z]\s", core)),
        "unit_m2": core_unit,
        "unit_m3": core_unit,
        "unit_m4": output_unit,
        "unit_m5": output_unit,
        "r1": string("r1"),
        "r2": string("r2"),
        "r3": string("r3"),
        **amplifier_sigmas,
    }


NOISE = HEAD + """
.param noise_restore=1

* each amplifier held at its loop's output, with the noise source in series with inp
vea_inn ea_inn 0 {ve1}
eea ea_servo ea_inn ea_set ea_out 10
vea_noise ea_inp ea_servo dc 0 ac 1
vea_set ea_set 0 {vg}
xea vdd 0 ea_inp ea_inn ea_out ea_out gm_ota_err
vva_inn va_inn 0 {vdiv}
eva va_servo va_inn va_set va_out 10
vva_noise va_inp va_servo dc 0 ac 1
vva_set va_set 0 {vg2}
vva_vg va_vg 0 {vg}
vva_count va_count 0 0
xva vdd 0 va_inp va_inn va_out va_vg va_count 0 0 va_limit va_nbias va_pbias gm_ota_vbe

* divider with ve1 held, and its load, the vbe amplifier's inn
xdv vdd 0 dv_ve1 dv_vdiv dv_count dv_reset 0 dv_enable gm_divider
vdv_ve1 dv_ve1 0 {ve1} ac 1
vdv_count dv_count 0 0
vdv_reset dv_reset 0 0
xdvload vdd 0 dv_vdiv dv_vdiv dvload_out va_vg dvload_count 0 0 dvload_limit dvload_nbias dvload_pbias gm_ota_vbe
vdvload_count dvload_count 0 0

* one unit of each mirror at its operating gate; a 1 ohm transresistance reads its current
vcm_gate cm_gate 0 {vg} ac 1
xcm vdd 0 cm_gate cm_ve1 cm_vr1 cm_e2 cm_iptat gm_core
vcm_ve1 cm_ve1 0 {ve1}
vcm_vr1 cm_vr1 0 {ve1}
vcm_e2 cm_e2 0 {e2}
vcm_iptat cm_iptat 0 {vref}
hcm cm_current 0 vcm_iptat 1
vom_gate om_gate 0 {vg2} ac 1
xom vdd 0 om_gate om_vr2 om_vref om_vr1 om_e2 gm_outmirror
vom_vr2 om_vr2 0 {vdiv}
vom_vref om_vref 0 {vref}
vom_vr1 om_vr1 0 {ve1}
vom_e2 om_e2 0 {e2}
hom om_current 0 vom_vref 1
.nodeset v(ea_out)={vg} v(va_out)={vg2} v(xdv.timing)={vdd}

.control
op
noise v(ea_out) vea_noise dec 10 100 10k
setplot noise1
let at_hz = frequency[10]
let density = inoise_spectrum[10]
echo "density_error_amplifier_hz = $&at_hz"
echo "density_error_amplifier = $&density"
noise v(va_out) vva_noise dec 10 100 10k
setplot noise3
let density = inoise_spectrum[10]
echo "density_vbe_amplifier = $&density"
noise v(dv_vdiv) vdv_ve1 dec 10 100 10k
setplot noise5
let density = onoise_spectrum[10]
echo "density_divider = $&density"
noise v(cm_current) vcm_gate dec 10 100 10k
setplot noise7
let density = onoise_spectrum[10]
echo "density_core_unit = $&density"
noise v(om_current) vom_gate dec 10 100 10k
setplot noise9
let density = onoise_spectrum[10]
echo "density_output_unit_and_r3 = $&density"
.endc
.end
"""


def noise_densities(runner, values, solution, temperature):
    netlist, segments = restore_noise(Path(runner.common["netlist"]).read_text())
    if segments == 0:
        raise SimulationError("no res_xhigh_po segment found in the netlist")
    restored = runner.folder / "restored.spice"
    restored.write_text(netlist)
    log = runner.run("noise", NOISE, **values, netlist=restored)
    if abs(read_log_value(log, "density_error_amplifier_hz") - 1e3) > 1:
        raise SimulationError("the noise grid does not hold 1 kHz")
    densities = {name: read_log_value(log, f"density_{name}") for name in ("error_amplifier", "vbe_amplifier", "divider", "core_unit")}

    # the held vref also takes R3's own noise current, which the model counts apart
    output = read_log_value(log, "density_output_unit_and_r3") ** 2 - thermal(solution.r3, temperature) / solution.r3**2
    if output <= 0:
        raise SimulationError("the output unit's noise is below R3's alone")
    densities["output_unit"] = math.sqrt(output)
    return densities


BOX_TEMPERATURES = range(0, 71, 10)


def header_at(header, folder, temperature):
    """A copy of the sign-off header at another temperature."""
    text, count = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temperature}", Path(header).read_text(), flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"{header} has {count} .temp lines, not one")
    copy = folder / "header.spice"
    copy.write_text(text)
    return copy


def box(folder, header, netlist, vdd, kit):
    """Vref over temperature as simulated and with the resistors' coefficient on R1, R2 and R3 (V)."""
    simulated, predicted = [], []
    for temperature in BOX_TEMPERATURES:
        subfolder = folder / f"temp_{temperature}"
        subfolder.mkdir(exist_ok=True)
        runner = Runner(subfolder, header_at(header, subfolder, temperature), netlist, vdd)

        # every block deck of the folder includes the same header copy
        seen = read_log_value(runner.run("thermometer", THERMOMETER), "temperature_c")
        if abs(seen - temperature) > 1e-6:
            raise SimulationError(f"the block decks run at {seen:g} C, not {temperature} C")

        blocks = characterise(runner, temperature)
        simulated.append(solve(blocks).vref)
        predicted.append(silicon(blocks, kit.tc1, kit.tc2, kit.tnom).vref)
    return list(BOX_TEMPERATURES), simulated, predicted


def circuit(runner):
    log = runner.run("circuit", CIRCUIT)
    names = ("vref", "ve1", "e2", "vr1", "vdiv", "vr2", "vg", "vg2")
    return {name: read_log_value(log, f"circuit_{name}") for name in names}


def records(runner, blocks, model, kit, temperature):
    """Mismatch and noise terms, too slow for every corner of sign-off."""
    values = {"ve1": model.veb1, "e2": model.veb2, "vdiv": model.vdiv, "vg": model.vg, "vg2": model.vg2, "vref": model.vref}
    amplifier_sigmas, _ = offset_sigmas(runner, values, kit)
    sigmas = mismatch_sigmas(blocks, model, kit, amplifier_sigmas, Path.cwd())
    terms, nominal = sigma_terms(blocks, sigmas)
    for name, term in terms.items():
        print(f"sigma_{name}_pct = {100 * term / nominal:.4f}")
    print(f"sigma_mean_pct = {100 * root_sum_square(terms.values()) / nominal:.4f}")

    densities = noise_densities(runner, values, model, temperature)
    resistances = (blocks.pnp.slope(blocks.pnp.veb1, model.i1) / model.i1, blocks.pnp.slope(blocks.pnp.veb2, model.i2) / model.i2)
    noise = noise_terms(model, densities, resistances, temperature)
    for name, term in noise.items():
        print(f"noise_{name.replace(' ', '_')}_uv = {term * 1e6:.4f}")
    print(f"noise_1k_uv = {root_sum_square(noise.values()) * 1e6:.4f}")


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(folder, header, os.environ["SIGNOFF_NETLIST"], vdd)
    kit = Kit.from_header(header)

    if "--box" in arguments:
        temperatures, simulated, predicted = box(folder, header, os.environ["SIGNOFF_NETLIST"], vdd, kit)
        for temperature, vref, vref_silicon in zip(temperatures, simulated, predicted):
            print(f"vref_{temperature}c_mv = {vref * 1e3:.4f}")
            print(f"vref_silicon_{temperature}c_mv = {vref_silicon * 1e3:.4f}")
        print(f"tc_model_ppm = {box_tc_ppm(temperatures, simulated):.4g}")
        print(f"tc_silicon_ppm = {box_tc_ppm(temperatures, predicted):.4g}")
        return

    blocks = characterise(runner, temperature)
    model = solve(blocks)
    predicted = silicon(blocks, kit.tc1, kit.tc2, kit.tnom)

    print(f"vref_mv = {model.vref * 1e3:.4f}")
    print(f"vref_silicon_mv = {predicted.vref * 1e3:.4f}")
    print(f"dv_mv = {model.dv * 1e3:.4f}")
    print(f"veb1_mv = {model.veb1 * 1e3:.4f}")
    print(f"ptat_mv = {model.ptat * 1e3:.4f}")
    print(f"ctat_mv = {model.ctat * 1e3:.4f}")
    print(f"vos_err_uv = {model.vos_err * 1e6:.2f}")
    print(f"vos_vbe_uv = {model.vos_vbe * 1e6:.2f}")
    print(f"ratio_m = {model.m:.5f}")
    print(f"ratio_a1 = {model.a1:.5f}")
    print(f"ratio_a2 = {model.a2:.5f}")
    print(f"fraction = {blocks.fraction:.5f}")
    print(f"idiv_na = {blocks.divider_current * 1e9:.4f}")
    print(f"i2_na = {model.i2 * 1e9:.3f}")
    print(f"r1_mohm = {model.r1 * 1e-6:.5f}")
    print(f"r2_mohm = {model.r2 * 1e-6:.5f}")
    print(f"r3_mohm = {model.r3 * 1e-6:.5f}")
    print(f"vg_mv = {model.vg * 1e3:.2f}")
    print(f"vg2_mv = {model.vg2 * 1e3:.2f}")

    if "--records" in arguments:
        records(runner, blocks, model, kit, temperature)
    if "--blocks" in arguments or "--records" in arguments:
        return

    whole = circuit(runner)
    print(f"circuit_vref_mv = {whole['vref'] * 1e3:.4f}")
    print(f"circuit_dv_mv = {(whole['ve1'] - whole['e2']) * 1e3:.4f}")
    print(f"circuit_veb1_mv = {whole['ve1'] * 1e3:.4f}")
    print(f"circuit_vdiv_mv = {whole['vdiv'] * 1e3:.4f}")
    print(f"circuit_vos_err_uv = {(whole['vr1'] - whole['ve1']) * 1e6:.2f}")
    print(f"circuit_vos_vbe_uv = {(whole['vr2'] - whole['vdiv']) * 1e6:.2f}")
    print(f"circuit_vg_mv = {whole['vg'] * 1e3:.2f}")
    print(f"circuit_vg2_mv = {whole['vg2'] * 1e3:.2f}")
    print(f"vref_error_mv = {abs(model.vref - whole['vref']) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
