"""The kit's res_xhigh_po body is silent in ngspice .noise, so every segment gets a
noise-only twin: a plain resistor of the body's value shorted by a 0 V source,
whose current a unity CCCS drives across the body. The deck runs once with the
twins on and once with them off, and prints both figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

# signoff starts commands from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gainmatch.measure import read_log_value

SEGMENT = re.compile(
    r"^(?P<name>x\S+)\s+(?P<a>\S+)\s+(?P<b>\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_1p41\s.*?\bl\s*=\s*(?P<length>[0-9.]+)",
    re.IGNORECASE,
)

# body value as the kit computes it, less the voltage coefficients
BODY = "{{sw_sky130_fd_pr__res_xhigh_po_rs*({length}-0.0592)/(1.41-0.056+2*sw_polycd)}}"


def restore_noise(netlist):
    lines = []
    segments = 0
    for line in netlist.splitlines():
        lines.append(line)
        match = SEGMENT.match(line.strip())
        if not match:
            continue
        name = match["name"]
        lines += [
            f"rn_{name} n_{name} 0 {BODY.format(length=match['length'])}",
            f"vn_{name} n_{name} 0 0",
            f"fn_{name} {match['a']} {match['b']} vn_{name} {{noise_restore}}",
        ]
        segments += 1
    return "\n".join(lines) + "\n", segments


DECK = """gainmatch noise: output spot noise with resistor noise restored
.include {header}
.include {netlist}
.include {root}/circuits/gm_top.spice
.include {root}/benches/supervisor_input.spice
.param noise_restore=1

vsupply supply 0 dc {{vdd}} ac 1
rsupply supply vdd 100
xdut vdd 0 0 vref ready gm_top
xinput vref ready vdd 0 supervisor_input

.control
* newton can land on a false root of the kit's resistor model, so the operating point
* must be a running core with the divider's equaliser let go
op
let dv_r1 = v(xdut.xloop.vr1) - v(xdut.xloop.e2)
if abs(v(vref) - 0.6) lt 0.018 and dv_r1 gt 0.05 and v(xdut.xloop.enable) lt 0.1
  noise v(vref) vsupply dec 10 100 10k
  setplot noise1
  let restored = onoise_spectrum[10]
  let at_hz = frequency[10]
  echo "restored_v = $&restored"
  echo "restored_hz = $&at_hz"
  alterparam noise_restore=0
  reset
  noise v(vref) vsupply dec 10 100 10k
  setplot noise3
  let kit_only = onoise_spectrum[10]
  echo "kit_only_v = $&kit_only"
  let restored_spectrum = noise1.onoise_spectrum
  wrdata noise.dat restored_spectrum onoise_spectrum
else
  echo "noise: not running"
end
.endc
.end
"""


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    netlist, segments = restore_noise(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if segments == 0:
        raise RuntimeError("no res_xhigh_po segment found in the netlist")
    (run / "restored.spice").write_text(netlist)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=run / "restored.spice", root=root)
    (run / "noise.sp").write_text(deck)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "noise.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError("ngspice failed, see noise.log")

    logged = run / "noise.log"
    if abs(read_log_value(logged, "restored_hz") - 1e3) > 1:
        raise RuntimeError("the noise grid does not hold 1 kHz")
    restored = read_log_value(logged, "restored_v")
    kit_only = read_log_value(logged, "kit_only_v")
    print(f"noise_1k_uv = {restored * 1e6:.4g}")
    print(f"noise_1k_kit_uv = {kit_only * 1e6:.4g}")
    print(f"restored_segments = {segments}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
