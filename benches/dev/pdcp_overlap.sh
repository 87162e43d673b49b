#!/bin/sh
# =============================================================================
# pdcp_overlap.sh          runs pdcp_overlap.sp on one netlist and corner
# =============================================================================
# usage: benches/dev/pdcp_overlap.sh NETLIST CORNER NAME [vcfrac code0 code1 period]
# CORNER picks the transistor models only; supply, temperature and passives stay typical.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
corner=$2
run=$root/build/dev/overlap/$3
mkdir -p "$run"
kit=/opt/pdk/sky130A/libs.tech/combined
{
    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for f in parameters_fet_$corner parameters_res_nom parameters_cap_nom models_global models_fet \
             models_bjt models_diodes models_resistors models_capacitors; do
        echo ".include $kit/continuous/$f.spice"
    done
    echo ".include $kit/corners/$corner.spice"
    echo ".include $kit/corners/$corner/specialized_cells.spice"
    echo ".include $kit/rescap/res_typical__cap_typical.spice"
    echo ".include $kit/rescap/res_typical__cap_typical__lin.spice"
    echo ".include $netlist"
    echo ".include $root/build/netlist/tapbuf.spice"
    echo ".include $root/build/netlist/rbias.spice"
} >"$run/setup.inc"
sed -e "s/^\.param vdd=1.8 vcfrac=0.5 code0=0 code1=0 per=6.6667n/.param vdd=1.8 vcfrac=${4:-0.5} code0=${5:-0} code1=${6:-0} per=${7:-6.6667n}/" \
    -e "s/^let per = .*/let per = ${7:-6.6667n}/" \
    "$root/benches/dev/pdcp_overlap.sp" >"$run/run.sp"
# QUICK=1 runs the zero offset alone; OFFSETS="-10 0 10" replaces the list, in ps
if [ "${QUICK:-0}" = 1 ]; then OFFSETS="0 0"; fi
if [ -n "${OFFSETS:-}" ]; then
    set -- $OFFSETS
    {
        echo "let offsets = vector($#)"
        k=0
        for value in "$@"; do echo "let offsets[$k] = $value"; k=$((k + 1)); done
    } >"$run/offsets.inc"
    sed -i -e '/^let offsets\[/d' -e "/^let offsets = vector/{r $run/offsets.inc
d}" "$run/run.sp"
    if [ "${QUICK:-0}" = 1 ]; then sed -i -e 's/^let n = length(offsets)/let n = 1/' -e 's/if k eq 4/if k eq 0/' "$run/run.sp"; fi
fi
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$run/.spiceinit"
cd "$run" && ngspice -b run.sp >run.log 2>&1
grep -E "^stage|^switch|^offset_ps|^charge_fc|^up_ps|^dn_ps|^[0-9]+\s" run.log | head -40
