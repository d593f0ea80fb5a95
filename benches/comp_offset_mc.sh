#!/bin/sh
# usage: benches/comp_offset_mc.sh [SEEDS] [CORNER]  (kit mismatch on, fixed seeds 1..SEEDS;
# CORNER: tt, ss_cold, ff_cold)
set -e
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set" >&2; exit 2; }
seeds=${1:-30}
corner=${2:-tt}
case $corner in
  tt)      process=tt; vsup=1.8; temp=27;  res=nom;  cap=nom ;;
  ss_cold) process=ss; vsup=1.7; temp=-40; res=high; cap=high ;;
  ff_cold) process=ff; vsup=1.9; temp=-40; res=low;  cap=low ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/comp/mc_$corner"
mkdir -p "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"

# offset only: the deck up to its delay measures, with mismatch on
for seed in $(seq 1 "$seeds"); do
  awk -v seed="$seed" '
    /^\* clock to dec/ { print ".endc"; print ".end"; exit }
    /^\.param mc_mm_switch=0/ { sub("mc_mm_switch=0", "mc_mm_switch=1"); print ".option seed=" seed }
    /^tran 0.02n 12.6u/ { $0 = "tran 0.02n 12.15u 0 0.2n" }
    { gsub("\\.\\./\\.\\./ip/", root "/ip/"); print }
  ' root="$root" "$root/benches/comp.sp" | sed -e "s#parameters_fet_tt#parameters_fet_$process#" \
      -e "s#parameters_res_nom#parameters_res_$res#" -e "s#parameters_cap_nom#parameters_cap_$cap#" \
      -e "s#^\.param vsup=.*#.param vsup=$vsup#" -e "s#^\.temp .*#.temp $temp#" \
      -e "s#/opt/pdk/#$PDK_ROOT/#" > "$run/seed$seed.sp"
done

# two runs at a time
cd "$run"
seq 1 "$seeds" | xargs -P 2 -I N sh -c 'ngspice -b seedN.sp > seedN.log 2>&1'
for seed in $(seq 1 "$seeds"); do
  grep '^offset_mv = ' "seed$seed.log" | sed "s/^/seed $seed /"
done > offsets.txt
awk '{ n++; x = $5; s += x; q += x * x }
     END { m = s / n; printf "offset_samples = %d\noffset_mean_mv = %.3f\noffset_sigma_mv = %.3f\noffset_3sigma_mv = %.3f\n", n, m, sqrt((q - n * m * m) / (n - 1)), 3 * sqrt((q - n * m * m) / (n - 1)) }' offsets.txt
