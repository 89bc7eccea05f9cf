#!/usr/bin/env bash
# conb_1 start-up case
set -u
cd "$(dirname "$0")/../../../.."
out=build/review/conb_settle
mkdir -p "$out"
netlist=build/signoff/calm/netlists/calm_sc12t__conb_1.spice
[ -f "$netlist" ] || { echo "run signoff run signoff/calm.toml first: $netlist is missing"; exit 2; }

# Write one deck for a corner
deck() {
  sed -e "s|\$PDK_ROOT|$PDK_ROOT|" -e "s|CORNER|$2|" -e "s|TEMP|$3|" -e "s|VDD|$4|g" -e "s|RAMP|${5:-1n}|g" \
      -e "s|NETLIST|$PWD/$netlist|" "tests/cases/review/conb_settle/$1.spice" > "$out/$1_$2_$3.spice"
  echo "$out/$1_$2_$3.spice"
}

# Start from HI low and LO high
for corner in "tt 25 1.8" "ss 100 1.6" "ss -40 1.6"; do
  set -- $corner
  echo "== wrong state, $1 $2 C $3 V"
  file=$(deck settle "$@")
  (cd "$out" && ngspice -b "$(basename "$file")") 2>&1 | grep -E "^(hi_|lo_)"
done

# Ramp the supply from 0 V in 1 ns
for corner in "tt 25 1.8" "ss 100 1.6"; do
  set -- $corner
  echo "== supply ramp, $1 $2 C $3 V"
  file=$(deck ramp "$@")
  (cd "$out" && ngspice -b "$(basename "$file")") 2>&1 | grep -E "^(hi_|lo_)"
done
