#!/bin/bash
# Block bad settings case
set -u
echo "block bad settings: calm block alu8_sel with a garbled CALM_JOBS, and with signoff missing from PATH"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review5_settings.XXXXXX)

finish() {
    rm -rf "$work"
    exit "$1"
}

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" PYTHONDONTWRITEBYTECODE=1
"$bin/calm" build all > build.log 2>&1 || { tail -n 20 build.log; echo "cannot judge: calm build failed"; finish 2; }
"$bin/python" -m calm.block.netlist build/alu8_sel.v > /dev/null || { echo "cannot judge: no netlist"; finish 2; }
status=0

# Give CALM_JOBS a word, as calm char refuses it
echo "CALM_JOBS=two calm block alu8_sel --no-signoff"
CALM_JOBS=two "$bin/calm" block alu8_sel --no-signoff > words.log 2>&1
code=$?
grep -E "^calm block: .*(matched|CALM_JOBS)|^[A-Za-z]*Error" words.log
if grep -q "^Traceback" words.log; then
    echo "  exit $code with a Python traceback"
    status=1
elif [ "$code" -eq 0 ]; then
    echo "  exit 0 on a garbled CALM_JOBS"
    status=1
else
    echo "  refused with exit $code"
fi

# Give CALM_JOBS zero and a negative count
for jobs in 0 -1; do
    result=$(CALM_JOBS=$jobs "$bin/python" "$here/threads.py" build/alu8_sel.v build/block/threads_$jobs)
    code=$?
    echo "CALM_JOBS=$jobs: $result"
    case $code in
        0) echo "  the flow passed it to OpenROAD without a word"; status=1 ;;
        3) echo "  refused" ;;
        *) echo "cannot judge: threads.py exited $code"; finish 2 ;;
    esac
done

# Run the whole command without signoff on PATH
echo "calm block alu8_sel with signoff missing from PATH"
mkdir tools
for tool in iverilog vvp openroad klayout; do
    found=$(command -v "$tool") || { echo "cannot judge: $tool is not on PATH"; finish 2; }
    ln -s "$found" "tools/$tool"
done
PATH="$work/tools:/usr/bin:/bin" CALM_JOBS=${CALM_JOBS:-3} "$bin/calm" block alu8_sel > nosignoff.log 2>&1
code=$?
grep -E "^calm block: KLayout merge took|^[A-Za-z]*Error" nosignoff.log
if grep -q "^Traceback" nosignoff.log; then
    echo "  exit $code with a Python traceback"
    status=1
else
    echo "  exit $code: $(tail -n 1 nosignoff.log)"
fi
echo
if [ "$status" -eq 1 ]; then
    echo "FAULT PRESENT: calm block ends in a traceback or goes on silently on a bad setting, where calm char and calm check refuse it by name"
else
    echo "calm block refuses every bad setting by name"
fi
finish "$status"
