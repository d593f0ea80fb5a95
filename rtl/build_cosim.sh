#!/bin/sh
# Build OUTDIR/lawtune_sar_cosim.so for the ngspice d_cosim model with vlnggen.
set -eu

if [ $# -ne 1 ]; then
    echo "usage: sh rtl/build_cosim.sh OUTDIR" >&2
    exit 2
fi

rtl_dir=$(cd "$(dirname "$0")" && pwd)
vlnggen=/usr/local/share/ngspice/scripts/vlnggen
mkdir -p "$1"
out_dir=$(cd "$1" && pwd)

# tools present
for tool in ngspice verilator g++; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "build_cosim: $tool not found" >&2
        exit 1
    fi
done
if [ ! -f "$vlnggen" ]; then
    echo "build_cosim: $vlnggen not found" >&2
    exit 1
fi

# fresh build folder
cd "$out_dir"
rm -rf lawtune_sar_cosim_obj_dir lawtune_sar_cosim.so lawtune_sar_cosim.v build.log

# vlnggen names the library after the first argument ending in ".v" and
# ignores ".sv", so the wrapper goes in through a ".v" link; Verilator
# still parses it as SystemVerilog.
ln -s "$rtl_dir/lawtune_sar_cosim.sv" lawtune_sar_cosim.v

# vlnggen exits 0 even when Verilator or g++ fails: judge by the library.
ngspice vlnggen -- --top-module lawtune_sar_cosim --build-jobs 2 -Wall \
    lawtune_sar_cosim.v "$rtl_dir/lawtune_sar.sv" >build.log 2>&1 || true

if [ ! -s lawtune_sar_cosim.so ] || ! grep -q Cosim_setup lawtune_sar_cosim.so; then
    cat build.log >&2
    echo "build_cosim: $out_dir/lawtune_sar_cosim.so not built (log in $out_dir/build.log)" >&2
    exit 1
fi
echo "build_cosim: $out_dir/lawtune_sar_cosim.so"
