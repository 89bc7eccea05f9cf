#!/bin/bash
# Unrouted one-pin net case
set -u
echo "unrouted net refused: a routed block with an output that drives nothing, checked by OpenROAD and by calm block"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review15_unrouted.XXXXXX)

finish() {
    rm -rf "$work"
    exit "$1"
}

command -v openroad > /dev/null || { echo "cannot judge: openroad is not on PATH"; finish 2; }
[ -n "${PDK_ROOT:-}" ] || { echo "cannot judge: PDK_ROOT is not set"; finish 2; }
tech="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
[ -f "$tech" ] || { echo "cannot judge: the kit's technology LEF is missing"; finish 2; }

# Route net a by hand onto inv_1's input, and leave its output on net y with nothing to drive
# Keep the DEF here, because .gitignore hides DEF files
cat > "$work/one_pin.def" <<'DEF'
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN hand ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 250000 20000 ) ;
COMPONENTS 1 ;
- u1 calm_sc12t__inv_1 + PLACED ( 1380 8160 ) N ;
END COMPONENTS
PINS 1 ;
- a + NET a + DIRECTION INPUT + USE SIGNAL
  + PORT + LAYER met1 ( -70 -70 ) ( 70 70 ) + FIXED ( 51840 9950 ) N ;
END PINS
NETS 2 ;
- a ( PIN a ) ( u1 A ) + USE SIGNAL
  + ROUTED met1 ( 1840 9950 ) ( 51840 * )
  NEW li1 ( 1840 9950 ) L1M1_PR ;
- y ( u1 Y ) + USE SIGNAL ;
END NETS
END DESIGN
DEF
echo "one_pin.def: net a from a block pin along 50 um of met1 to u1/A, net y on u1/Y alone and unrouted"
cat > "$work/check.tcl" <<TCL
read_lef $tech
read_lef $root/lef/calm12t.lef
read_lef $root/lef/calm_sc12t__inv_1.lef
read_def one_pin.def
check_antennas -verbose -report_file antenna.rpt
TCL
(cd "$work" && openroad -exit -no_init check.tcl > openroad.log 2>&1) || {
    tail -n 5 "$work/openroad.log"; echo "cannot judge: OpenROAD failed"; finish 2; }
echo "OpenROAD: $(grep -o 'Found [0-9]* net violations' "$work/openroad.log"), report names $(grep -c '^Net:' "$work/antenna.rpt") nets: $(grep '^Net:' "$work/antenna.rpt" | tr '\n' ' ')"

# Judge the report as the flow does
PYTHONPATH="$root" "$bin/python" "$here/judge.py" "$work" "$root"
status=$?
echo
if [ "$status" -eq 1 ]; then
    echo "FAULT PRESENT: calm block refuses a true, clean antenna report, because OpenROAD leaves out a net with no"
    echo "wire and the check asks for every net of the DEF"
    finish 1
fi
[ "$status" -eq 0 ] || { echo "cannot judge: the judge crashed"; finish 2; }
echo "calm block reads the report of a block with an unrouted one-pin net"
finish 0
