#!/usr/bin/env bash
# Runs the shortest bench of each block at the crossings of the specification's
# ranges, outside CI: slow process hot, fast process at the low supply hot and
# cold, and passives and bipolars at the opposite extreme of the MOS devices.
# Usage: scripts/crossed_corners.sh CONFIG [BENCH ...], CONFIG being the name
# of a configuration in signoff/ (necpix, preamp or disc)
set -euo pipefail
cd "$(dirname "$0")/.."

name=${1:?configuration name}
shift
config=build/crossed/${name}_crossed.toml
mkdir -p build/crossed
{ echo "include = \"signoff/$name.toml\""; cat <<'TOML'

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 60
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_low_hot"
process = "ff"
vdd = 1.14
temp = 60
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_low_cold"
process = "ff"
vdd = 1.14
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_passive_bcs"
process = "ss"
vdd = 1.14
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_passive_wcs"
process = "ff"
vdd = 1.26
temp = 60
res = "wcs"
cap = "wcs"
hbt = "wcs"
TOML
} > "$config"

corners=ss_hot,ff_low_hot,ff_low_cold,ss_passive_bcs,ff_passive_wcs
benches=("$@")
[ ${#benches[@]} -gt 0 ] || { echo "name at least one bench"; exit 1; }
for bench in "${benches[@]}"; do
    signoff sim "$config" "$bench" --corner "$corners" -j "${JOBS:-2}" --out "build/crossed/$name-$bench" \
        | tee "build/crossed/$name-$bench.log"
done
