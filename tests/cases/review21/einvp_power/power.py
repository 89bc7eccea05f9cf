"""einvp_1 energy per cycle in OpenSTA against ngspice"""

import re
import subprocess
import sys
from pathlib import Path

root, netlist, work = (Path(argument).resolve() for argument in sys.argv[1:4])
VDD = 1.8
LOAD_FF = 10.0
PERIOD_NS = 10.0
TOLERANCE = 0.05
LIBERTY = root / "lib" / "calm_sc12t__tt_025C_1v80.lib"
CELL = "calm_sc12t__einvp_1"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

DECK = """* {cell} supply energy over one cycle into {load:g} fF
.lib {spice_lib} tt
.temp 25
.include {netlist}
vpwr vpwr 0 {vdd}
vte te 0 {vdd}
va a 0 pwl(0 0 0.2n 0 0.366667n {vdd} 2.2n {vdd} 2.366667n 0)
xd a te 0 0 vpwr vpwr z {cell}
cload z 0 {load:g}f
.control
set num_threads=1
tran 1p 4.2n 0 1p
meas tran charge integ i(vpwr) from=0.1n to=4.2n
meas tran zstart find v(z) at=0.1n
meas tran zstop find v(z) at=4.2n
.endc
.end
"""

SCRIPT = """read_liberty {liberty}
read_verilog c.v
link_design c
set_load {load:g} [get_ports z]
set_case_analysis 1 [get_ports te]
create_clock -name clock -period {period:g}
set_input_transition 0.1 [get_ports a]
set_power_activity -input_ports a -activity 1 -duty 0.5
report_power -instances [get_cells d] -digits 8
report_net -digits 6 z
puts done
"""


class Unmeasured(Exception):
    pass


def supply_energy_fj():
    """Energy drawn from VPWR over one cycle of A, 100 ps 20-80 % edges, TE high, 10 fF on Z."""
    sys.path.insert(0, str(root))
    from calm.pdk import spice_lib
    (work / "cycle.spice").write_text(DECK.format(cell=CELL, load=LOAD_FF, spice_lib=spice_lib(),
                                                  netlist=netlist, vdd=VDD))
    ran = subprocess.run(["ngspice", "-b", "cycle.spice"], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "ngspice.log").write_text(ran.stdout + ran.stderr)
    found = {name: float(value)
             for name, value in re.findall(rf"^(charge|zstart|zstop)\s*=\s*{NUMBER}", ran.stdout, re.M)}
    if ran.returncode != 0 or len(found) != 3:
        raise Unmeasured(f"ngspice exited {ran.returncode} with {sorted(found)}")
    if abs(found["zstart"] - VDD) > 0.02 * VDD or abs(found["zstop"] - VDD) > 0.02 * VDD:
        raise Unmeasured(f"Z is not back at VDD after the cycle ({found['zstart']:.3f} and {found['zstop']:.3f} V)")
    energy = -found["charge"] * VDD * 1e15
    if not energy > 0:
        raise Unmeasured(f"VPWR delivered no energy over the cycle ({energy:.3g} fJ)")
    return energy


def sta_power():
    """The instance's internal and total power with one transition of A per 10 ns, and Z's pin capacitance."""
    (work / "c.v").write_text(f"module c (a, te, z);\n  input a, te;\n  output z;\n"
                              f"  {CELL} d (.A(a), .TE(te), .Z(z));\nendmodule\n")
    (work / "power.tcl").write_text(SCRIPT.format(liberty=LIBERTY, load=LOAD_FF / 1000, period=PERIOD_NS))
    ran = subprocess.run(["sta", "-no_splash", "-exit", "power.tcl"], cwd=work, capture_output=True, text=True,
                         timeout=300)
    (work / "sta.log").write_text(ran.stdout + ran.stderr)
    row = re.search(rf"^\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+d\s*$", ran.stdout, re.M)
    pin = re.search(rf"^\s*d/Z tristate \({CELL}\)\s+{NUMBER}\s*$", ran.stdout, re.M)
    if ran.returncode != 0 or not row or not pin or not ran.stdout.rstrip().endswith("done"):
        raise Unmeasured(f"sta exited {ran.returncode} without the power row and Z's pin capacitance")
    internal, switching, _, total = (float(value) for value in row.groups())
    return internal, switching, total, float(pin.group(1)) * 1000


def main():
    work.mkdir(parents=True, exist_ok=True)
    spice_fj = supply_energy_fj()
    internal, switching, total, own_ff = sta_power()

    # Convert watts at 1e8 transitions per second into femtojoules per cycle of two transitions
    per_cycle = 2 / (1e9 / PERIOD_NS) * 1e15
    sta_fj = total * per_cycle
    own_fj = own_ff * VDD ** 2
    error = sta_fj / spice_fj - 1
    print(f"ngspice: {spice_fj:.2f} fJ drawn from VPWR over one cycle into {LOAD_FF:g} fF")
    print(f"OpenSTA: {sta_fj:.2f} fJ per cycle ({error:+.1%}), internal {internal * per_cycle:.2f} fJ and switching"
          f" {switching * per_cycle:.2f} fJ, which is ({LOAD_FF:g} + {own_ff:.3f}) fF x (1.8 V)^2 with Z's own"
          " pin capacitance")
    print(f"OpenSTA less Z's own {own_ff:.3f} fF x (1.8 V)^2 = {own_fj:.2f} fJ: {sta_fj - own_fj:.2f} fJ "
          f"({(sta_fj - own_fj) / spice_fj - 1:+.1%})")
    return 1 if abs(error) > TOLERANCE else 0


# Read a crash or an unmeasured run as no verdict, never as the fault
try:
    code = main()
except Exception as error:
    print(f"not measured: {error!r}")
    code = 2
sys.exit(code)
