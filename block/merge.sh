#!/bin/sh
# block/merge.sh DEF OUT.gds : merge a routed block DEF with the cells' GDS (block/merge.rb),
# reading the committed cell LEFs, as the flow does
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
def=$1; out=$2
# the kit's technology LEF and the flow's layer map: block/run.py sets both (nicel/kit.py)
tech=${NICEL_TECH_LEF:?set by block/run.py}
map=${NICEL_LAYER_MAP:?set by block/run.py}
# the cells' LEFs: NICEL_CELL_LEFS (block/run.py sets it from the cells' folders), else cells/*/*.lef
cell_lefs=${NICEL_CELL_LEFS:-$(ls "$root"/cells/*/*.lef)}
lefs=$tech,$root/lib/nicel_site.lef,$(printf '%s\n' $cell_lefs | paste -sd,)
gds=$(ls "${NICEL_GDS_DIR:-$root/build/cells}"/*/*.gds | paste -sd,)
exec klayout -b -rd def="$def" -rd lefs="$lefs" -rd gds="$gds" -rd map="$map" -rd top=nicel_block \
  -rd out="$out" -r "$root/block/merge.rb"
