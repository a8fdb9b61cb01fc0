#!/usr/bin/env bash
# Icarus logic tests of ks_ctrl. Build products go to a temporary folder
# (KS_LOGIC_WORK to choose it). Exits non-zero on any failure.
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${KS_LOGIC_WORK:-$(mktemp -d /tmp/ks_logic.XXXXXX)}
mkdir -p "$work"

passed=0
failed=0

loop_cases="preset acq_3g2 acq_1g6 acq_1g6_alias acq_fallback acq_c15 acq_x1_zero cal_fail c1_one
standby_near standby_far standby_reacquire drift_up drift_down drift_outside standby_search
standby_calibration rate_change rate_change_reacquire refine slew limit registers"

# run NAME VVP ARGS...: counts the PASS and FAIL lines of one simulation
run() {
  local name=$1 vvp=$2 log
  shift 2
  log="$work/$name.log"
  vvp -n "$vvp" "$@" >"$log" 2>&1
  local rc=$?
  sed -n "s/^\(PASS\|FAIL\) /\1 $name: /p" "$log"
  local p f
  p=$(grep -c '^PASS ' "$log")
  f=$(grep -c '^FAIL ' "$log")
  # a run that crashed or never reached its summary counts as a failure
  if [ "$rc" -ne 0 ] || ! grep -q '^cases: ' "$log"; then
    echo "FAIL $name: simulation did not finish (see $log)"
    f=$((f + 1))
  fi
  passed=$((passed + p))
  failed=$((failed + f))
}

build() {
  local out=$1 top=$2
  shift 2
  if ! iverilog -g2012 -o "$out" -s "$top" "$@" >"$out.log" 2>&1; then
    cat "$out.log"
    echo "FAIL build $top"
    failed=$((failed + 1))
    return 1
  fi
}

if build "$work/loop.vvp" tb_ks_loop "$root"/rtl/*.sv "$here/ks_line_model.sv" "$here/tb_ks_loop.sv"; then
  for c in $loop_cases; do
    run "$c" "$work/loop.vvp" "+case=$c"
  done
  # worst-case analog settling of 1.06 ns
  run preset_slow "$work/loop.vvp" +case=preset +slow_settle
  run acq_3g2_slow "$work/loop.vvp" +case=acq_3g2 +slow_settle
fi

if build "$work/reset.vvp" tb_ks_reset "$root"/rtl/*.sv "$here/tb_ks_reset.sv"; then
  run reset_seed1 "$work/reset.vvp" +seed=1
  run reset_seed2 "$work/reset.vvp" +seed=2
fi

# the loop bench's co-simulation wrapper: boot of the reference run, and the full loop's start
wrapper="-DKS_PRESET_L=191 -DKS_PRESET_U=41 -DKS_PRESET_CODE=29'h8023FFF -DKS_DOWN_CODE=29'h8023FFE"
if build "$work/boot.vvp" tb_ks_boot -DKS_BOOT_TRACK -DKS_FIRST_MOVE=4 $wrapper "$root"/rtl/*.sv \
    "$root/benches/ks_loop_cosim.sv" "$here/tb_ks_boot.sv"; then
  run boot "$work/boot.vvp"
fi
if build "$work/no_boot.vvp" tb_ks_boot -DKS_FIRST_MOVE=15 $wrapper "$root"/rtl/*.sv \
    "$root/benches/ks_loop_cosim.sv" "$here/tb_ks_boot.sv"; then
  run no_boot "$work/no_boot.vvp"
fi

# conformance: the Python mirror and the RTL on the same sample files, edge by edge
if build "$work/trace.vvp" tb_ks_trace "$root"/rtl/*.sv "$here/tb_ks_trace.sv"; then
  for kind in closed random; do
    samples="$work/samples_$kind.txt"
    if ! python3 "$here/make_samples.py" "$kind" 7 "$samples" >"$work/samples_$kind.log" 2>&1; then
      echo "FAIL conformance_$kind: no sample file (see $work/samples_$kind.log)"
      failed=$((failed + 1))
      continue
    fi
    run "trace_$kind" "$work/trace.vvp" "+samples=$samples" "+trace=$work/rtl_$kind.trace"
    if ! (cd "$root/model" && python3 -m ks_model.control --trace "$samples") \
        >"$work/model_$kind.trace" 2>"$work/model_$kind.log"; then
      echo "FAIL conformance_$kind: the model trace did not run (see $work/model_$kind.log)"
      failed=$((failed + 1))
    elif [ ! -s "$work/rtl_$kind.trace" ] || [ ! -s "$work/model_$kind.trace" ]; then
      echo "FAIL conformance_$kind: an empty trace"
      failed=$((failed + 1))
    elif diff "$work/model_$kind.trace" "$work/rtl_$kind.trace" >"$work/conformance_$kind.diff"; then
      echo "PASS conformance_$kind: $(wc -l <"$samples") edges, model and RTL agree"
      passed=$((passed + 1))
    else
      echo "FAIL conformance_$kind: first difference: $(sed -n 2p "$work/conformance_$kind.diff")"
      failed=$((failed + 1))
    fi
  done
fi

echo "logic: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
