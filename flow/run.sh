#!/bin/bash
# usage: flow/run.sh RUN_FOLDER
set -eo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:?usage: flow/run.sh RUN_FOLDER}
orfs=${ORFS_FLOW:-/opt/orfs/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs with a dumb terminal and a long TMPDIR
export TMPDIR=/tmp
case ${TERM:-dumb} in dumb) export TERM=xterm ;; esac
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# every output stays under the run folder
cd "$work"
rm -rf logs objects reports results
start=$(date +%s)
/usr/bin/time -f 'cpu_s = %U %S' -o "$work/time.log" \
  make -f "$orfs/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log"
  exit 1
}
end=$(date +%s)

echo "wall_s = $((end - start))"
awk '{printf "cpu_s = %.0f\n", $3 + $4}' "$work/time.log"
python3 "$flow_dir/../benches/flow_report.py" "$work"
