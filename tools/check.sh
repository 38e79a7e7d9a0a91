#!/usr/bin/env bash
# make check: the project's own tests, then `signoff run` on every configuration in signoff/.
# Prints the time each takes, the pending list, and a closing 'N passed, N failed' line.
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

# --- sign-off, one configuration at a time --------------------------------------------
mkdir -p build
for cfg in signoff/*.toml; do
    case "$cfg" in *.limits.toml) continue ;; esac
    name=$(basename "$cfg" .toml)
    t0=$(date +%s); child_cpu; c0=$CPU
    signoff run "$cfg" 2>&1 | tee "build/signoff-$name.log"
    rc=${PIPESTATUS[0]}
    t1=$(date +%s); cpu_since "$c0"
    verdict=$(tail -n 1 "build/signoff-$name.log")
    echo "CI time: $name wall $((t1 - t0)) s, CPU (user+sys of children) $DCPU s, exit $rc, $verdict"
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) pass "signoff run $cfg ($verdict)" ;;
        *) fail "signoff run $cfg ($verdict)" ;;
    esac
done

echo "--- signoff/pending: what is not met or not built yet ---"
cat signoff/pending
echo "${passed} passed, ${failed} failed"
[ "$failed" -eq 0 ]
