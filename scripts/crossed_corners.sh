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
echo "include = \"signoff/$name.toml\"" > "$config"

# corner NAME PROCESS VDD TEMP PASSIVES, the passives being res, cap and hbt;
# vddd sits at the low end of its range, as in the locked ss and ff corners
corners=
corner() {
    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\n' "$1" "$2" "$3" "$4" >> "$config"
    printf 'res = "%s"\ncap = "%s"\nhbt = "%s"\nparams = {vddd = 1.14}\n' "$5" "$5" "$5" >> "$config"
    corners=${corners:+$corners,}$1
}
corner ss_hot ss 1.14 60 wcs
corner ff_low_hot ff 1.14 60 bcs
corner ff_low_cold ff 1.14 0 bcs
corner ss_passive_bcs ss 1.14 0 bcs
corner ff_passive_wcs ff 1.26 60 wcs

benches=("$@")
[ ${#benches[@]} -gt 0 ] || { echo "name at least one bench"; exit 1; }
for bench in "${benches[@]}"; do
    signoff sim "$config" "$bench" --corner "$corners" -j "${JOBS:-2}" --out "build/crossed/$name-$bench" \
        | tee "build/crossed/$name-$bench.log"
done
