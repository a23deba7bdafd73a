#!/bin/sh
# Run one block bench of benches/blocks at one corner: tools/run_block.sh NAME CORNER
set -eu
name=${1:?bench name}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
dir=$root/build/blocks/$name/$corner
mkdir -p "$dir"
"$root/tools/header.sh" "$corner" > "$dir/hdr.spice"
cat > "$dir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( \$sourcepath '$root/cells' '$root/design' '$dir' )
INIT
cp "$root/benches/blocks/$name.sp" "$dir/run.sp"
cd "$dir"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; echo "run_block: $name $corner failed" >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
