#!/usr/bin/env bash
# Runs the shortest bench of each block at the crossings of the specification's
# ranges, outside CI: slow process hot, fast process at the low supply hot and
# cold, and passives and bipolars at the opposite extreme of the MOS devices.
# Usage: scripts/crossed_corners.sh [BENCH ...]
set -euo pipefail
cd "$(dirname "$0")/.."

config=build/crossed/necpix_crossed.toml
mkdir -p build/crossed
cat > "$config" <<'TOML'
include = "signoff/necpix.toml"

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

corners=ss_hot,ff_low_hot,ff_low_cold,ss_passive_bcs,ff_passive_wcs
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(stability startup gain noise wake function)
for bench in "${benches[@]}"; do
    signoff sim "$config" "$bench" --corner "$corners" -j "${JOBS:-2}" --out "build/crossed/$bench" \
        | tee "build/crossed/$bench.log"
done
