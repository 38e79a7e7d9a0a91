#!/usr/bin/env bash
# make check: the project's own tests, then `make flow` beside the sign-off runs that need no
# routed block, then `signoff run` on every other configuration in signoff/. Prints the time each
# takes, the pending list, and a closing 'N passed, N failed' line.
set -uo pipefail
cd "$(dirname "$0")/.."
passed=0; failed=0

pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1"; }

# CPU time of finished children (user + system, s) into $CPU, from bash's `times` (its second
# line), run in this shell (in a $(...) subshell it would count that subshell's children only)
child_cpu() {
    times > build/.check-times
    CPU=$(tail -n 1 build/.check-times | awk '{ s = 0; for (i = 1; i <= NF; i++) { split($i, a, "m"); sub("s", "", a[2]); s += a[1] * 60 + a[2] }; printf "%.1f", s }')
}
cpu_since() { child_cpu; DCPU=$(awk -v a="$1" -v b="$CPU" 'BEGIN { printf "%.1f", b - a }'); }

# --- own tests (tests/cases/) ---------------------------------------------------------
mkdir -p build; own_t0=$(date +%s); child_cpu; own_c0=$CPU
# A channel outside 1750-1840 MHz stops `make loop` with a clear error before any simulation.
for ch in $(cat tests/cases/channels_out_of_range.txt); do
    out=$(make -s loop CHANNEL_MHZ="$ch" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "outside the LO range" <<<"$out" && ! grep -q "ngspice" <<<"$out"; then
        pass "make loop refuses channel $ch MHz"
    else
        fail "make loop refuses channel $ch MHz (rc=$rc)"
    fi
done

# The accumulator through d_cosim (Icarus) gives the hand-worked codes and moduli.
out=$(ngspice -b tests/cases/accum_cosim.sp 2>&1)
errs=$(sed -n 's/^accum_errors = \([0-9.]*\).*/\1/p' <<<"$out" | tail -n 1)
if [ "$errs" = "0" ]; then pass "accumulator through d_cosim"; else fail "accumulator through d_cosim (errors: ${errs:-none printed})"; fi

# The loop bench's count check with a run's end moved across its last fb edge [DR-26].
if python3 tests/lockcheck_end.py > build/lockcheck_end.log 2>&1; then
    pass "loop count check across the run's end [DR-26]"
else
    fail "loop count check across the run's end (build/lockcheck_end.log)"
fi

cpu_since "$own_c0"
echo "CI time: own tests wall $(( $(date +%s) - own_t0 )) s, CPU (user+sys of children) $DCPU s"

# --- the logic's flow, and sign-off one configuration at a time --------------------------
# `make flow` (the routed logic that tanktune's flow and power benches read) runs in the
# background beside the configurations that read no routed block (crossings, vco_core): on 8
# cores the two share the machine, and the whole run is shorter than one after the other.
# Times come from /usr/bin/time on each command (wall, and user + system CPU of it and its
# children), so the background flow's CPU is counted once, in its own line.
mkdir -p build
timed() {  # timed FILE COMMAND...: run COMMAND, leaving "wall user sys" in FILE
    local out=$1; shift
    /usr/bin/time -f '%e %U %S' -o "$out" "$@"
}
time_line() {  # time_line NAME FILE: the CI time line of one command (GNU time writes a line
    # "Command exited with non-zero status N" before its format when the command fails: the last)
    read -r w u s < <(tail -n 1 "$2")
    echo "CI time: $1 wall ${w%.*} s, CPU (user+sys of it and its children) $(awk -v u="$u" -v s="$s" 'BEGIN { printf "%.1f", u + s }') s"
}
signoff_cfg() {  # signoff_cfg CONFIG: one sign-off run, its time and its verdict
    local cfg=$1 name rc verdict
    name=$(basename "$cfg" .toml)
    timed "build/.time-$name" signoff run "$cfg" 2>&1 | tee "build/signoff-$name.log"
    rc=${PIPESTATUS[0]}
    verdict=$(tail -n 1 "build/signoff-$name.log")
    echo "$(time_line "$name" "build/.time-$name"), exit $rc, $verdict"
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) pass "signoff run $cfg ($verdict)" ;;
        *) fail "signoff run $cfg ($verdict)" ;;
    esac
}

timed build/.time-flow make -s flow > build/flow-check.log 2>&1 &
flow_pid=$!
later=()
for cfg in signoff/*.toml; do
    case "$cfg" in *.limits.toml) continue ;; esac
    case "$(basename "$cfg" .toml)" in
        crossings|vco_core) signoff_cfg "$cfg" ;;
        *) later+=("$cfg") ;;
    esac
done
wait "$flow_pid"; flow_rc=$?
tail -n 25 build/flow-check.log
echo "$(time_line flow build/.time-flow), exit $flow_rc (make flow; its whole log: build/flow.log)"
if [ "$flow_rc" -eq 0 ]; then pass "make flow"; else fail "make flow (build/flow.log)"; fi
for cfg in "${later[@]}"; do signoff_cfg "$cfg"; done

echo "--- signoff/pending: what is not met or not built yet ---"
cat signoff/pending
echo "${passed} passed, ${failed} failed"
[ "$failed" -eq 0 ]
