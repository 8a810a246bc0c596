#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# time_tro.sh  Core time of the TRO per simulated nanosecond, one core
# ------------------------------------------------------------------------------
# bench/cost/time_tro.sh extracted|schematic CAP_PS CORE
#
# Runs bench/cost/tro_77.spice in build/cost/<view>_<cap> on the given core
# and prints the frequency, the core seconds and the seconds per simulated
# ns (the core seconds over the 100 ns simulated). The extracted view is
# the netlist of the last signoff run (build/signoff/tro/netlists/tro.spice);
# the schematic view joins netlist/*.spice. An unknown view, a step cap that
# is not a whole number of ps, a missing netlist, a failed run and a missing,
# garbled or non-positive frequency are errors.
set -euo pipefail
cd "$(dirname "$0")/../.."
view=${1:?view}; cap=${2:?cap in ps}; core=${3:?core}
if ! [[ $cap =~ ^[0-9]+$ ]] || [ "$cap" -eq 0 ]; then
    echo "time_tro.sh: step cap $cap is not a whole number of ps above 0" >&2
    exit 1
fi
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
case $view in
    extracted) netlist=build/signoff/tro/netlists/tro.spice ;;
    schematic) netlist=netlist/tro.spice ;;
    *) echo "time_tro.sh: unknown view $view" >&2; exit 1 ;;
esac
if [ ! -f "$netlist" ]; then
    echo "time_tro.sh: no netlist $netlist" >&2
    exit 1
fi
dir=build/cost/${view}_${cap}
rm -rf "$dir"; mkdir -p "$dir"
echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" > "$dir/models.spice"
for model in psp103 psp103_nqs; do
    echo "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi'"
done > "$dir/.spiceinit"
if [ "$view" = extracted ]; then
    cp "$netlist" "$dir/cells.spice"
else
    cat netlist/*.spice > "$dir/cells.spice"
fi
sed "s/^.param cap_ps = 50$/.param cap_ps = $cap/" bench/cost/tro_77.spice > "$dir/run.sp"
if ! grep -q "^.param cap_ps = $cap\$" "$dir/run.sp"; then
    echo "time_tro.sh: no cap_ps line in bench/cost/tro_77.spice" >&2
    exit 1
fi
cd "$dir"
start=$(date +%s.%N)
taskset -c "$core" ngspice -b run.sp > run.log 2>&1 || { echo "time_tro.sh: ngspice failed, see $dir/run.log" >&2; exit 1; }
end=$(date +%s.%N)
freq=$(awk '/^freq_mhz/ {print $3}' run.log)
if ! [[ $freq =~ ^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || grep -q '^Error' run.log \
   || awk -v f="$freq" 'BEGIN { exit !(f <= 0) }'; then
    echo "time_tro.sh: no frequency in $dir/run.log" >&2
    exit 1
fi
awk -v v="$view" -v c="$cap" -v f="$freq" -v s="$start" -v e="$end" \
    'BEGIN { t = e - s; printf "%s cap %s ps: %.3f MHz, %.1f s, %.3f s per simulated ns\n", v, c, f, t, t / 100 }'
