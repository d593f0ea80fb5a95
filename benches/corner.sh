#!/bin/sh
# usage: benches/corner.sh BENCH CORNER  (CORNER: tt, ss_cold, ff_hot, ss_lowrc, ff_highrc)
set -e
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set" >&2; exit 2; }
bench=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$bench" .sp)
run="$root/build/$name"
mkdir -p "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"

case $corner in
  tt)      process=tt; vsup=1.8; temp=27;  res=nom;  cap=nom ;;
  ss_cold) process=ss; vsup=1.7; temp=-40; res=high; cap=high ;;
  ff_hot)  process=ff; vsup=1.7; temp=85;  res=low;  cap=low ;;
  # crossings: passives against transistors
  ss_lowrc)  process=ss; vsup=1.7; temp=-40; res=low;  cap=low ;;
  ff_highrc) process=ff; vsup=1.7; temp=85;  res=high; cap=high ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# the decks are written at tt with the kit at /opt/pdk; the kit is taken from $PDK_ROOT, and other corners swap the model files, supply and temperature
sed -e "s#parameters_fet_tt#parameters_fet_$process#" \
    -e "s#parameters_res_nom#parameters_res_$res#" \
    -e "s#parameters_cap_nom#parameters_cap_$cap#" \
    -e "s#^\.param vsup=.*#.param vsup=$vsup#" \
    -e "s#^\.temp .*#.temp $temp#" \
    -e "s#^echo corner = .*#echo corner = $corner#" \
    -e "s#\.\./\.\./ip/#$root/ip/#" \
    -e "s#/opt/pdk/#$PDK_ROOT/#" \
    "$root/benches/$name.sp" > "$run/${name}_$corner.sp"
cd "$run" && ngspice -b "${name}_$corner.sp" > "${name}_$corner.log" 2>&1
grep -E '^[a-z_0-9]+ = ' "${name}_$corner.log"
