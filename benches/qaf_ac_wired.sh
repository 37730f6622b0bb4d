#!/usr/bin/env bash
# The ac bench as the command's bench: its netlist of qaf with our drawn wires, its header, our deck.
set -euo pipefail

: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
python=${PYTHON:-$root/.venv/bin/python}
[ -x "$python" ] || python=python3
drawn=${QAF_DRAWN:-build/pex/qaf_drawn.json}
deck_source=${QAF_DECK:-benches/qaf_ac.sp}

# wires
# the command's netlist holds the devices and Magic's capacitances; the drawn wires' R, L and K are added
# here because the command takes no L or K in an extracted netlist
"$python" layout/pex_wired.py qaf netlist/qaf.spice "$SIGNOFF_NETLIST" "$drawn" "$SIGNOFF_DIR/qaf_wired.spice" \
    2> "$SIGNOFF_DIR/wiring.log" || { cat "$SIGNOFF_DIR/wiring.log" >&2; echo "qaf_ac_wired: the wiring failed" >&2; exit 1; }

# deck: title, the command's header, the wired block, then the body of the ac bench
{
    head -n 1 "$deck_source"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_DIR/qaf_wired.spice\""
    tail -n +2 "$deck_source"
} > "$SIGNOFF_DIR/qaf_ac_wired.sp"

cp "${PDK_ROOT:?}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$SIGNOFF_DIR/.spiceinit"
cd "$SIGNOFF_DIR"
status=0
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b qaf_ac_wired.sp > ngspice.out 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 ngspice.out >&2
    echo "qaf_ac_wired: ngspice exited with $status" >&2
    exit 1
fi
# ngspice leaves exit code 0 on some errors
if grep -Eiq '^(error|.*\berror\b:|.*could not find|.*unknown subckt|.*no such vector|.*simulation\(s\) aborted)' ngspice.out; then
    grep -Ei 'error|could not find|unknown subckt|no such vector|aborted' ngspice.out | head -n 5 >&2
    echo "qaf_ac_wired: ngspice reported an error" >&2
    exit 1
fi

# figures, each printed once and finite
for name in phase_error_deg gain_error gain_mean; do
    lines=$(grep -E "^$name = " ngspice.out || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "qaf_ac_wired: $name is not printed exactly once" >&2
        exit 1
    fi
    value=${lines#*= }
    if ! "$python" -c 'import math, sys; sys.exit(0 if math.isfinite(float(sys.argv[1])) else 1)' "$value" 2>/dev/null; then
        echo "qaf_ac_wired: $name = $value is not a finite number" >&2
        exit 1
    fi
    echo "$name = $value"
done
