#!/bin/sh
# Noise density rerun
#
# usage: scripts/noise_density.sh RUN
# The noise bench keeps only the integrated totals, so this reruns the deck of a
# kept noise run unchanged but for one wrdata of the input-referred spectrum. It
# runs in RUN/density, and the plot checks its total against the kept run's.
set -eu

run=$1
deck=$(ls "$run"/noise/*/run.sp 2>/dev/null | head -n 1)
[ -n "$deck" ] || { echo "noise_density: no noise deck in $run" >&2; exit 1; }
bench=$(dirname "$deck")
out=$run/density

# copy the deck, writing the spectrum ahead of the totals
rm -rf "$out"
mkdir -p "$out"
cp "$bench/cells.spice" "$out/"
awk '{ print } /^noise / { print "setplot noise1"; print "wrdata density.txt inoise_spectrum"; found = 1 }
     END { if (!found) exit 1 }' "$deck" > "$out/run.sp" \
  || { echo "noise_density: $deck has no noise line" >&2; exit 1; }
grep -q '^print all > noise.txt' "$out/run.sp" \
  || { echo "noise_density: $deck does not print its totals" >&2; exit 1; }

# load the kit's compact models as signoff does
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set numdgt=10' \
  "osdi $osdi/mosvar.osdi" "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" \
  "osdi $osdi/r3_cmc.osdi" > "$out/.spiceinit"

echo "noise_density: ngspice -b $out/run.sp"
(cd "$out" && ngspice -b run.sp > run.log 2>&1) || { tail -n 20 "$out/run.log" >&2; exit 1; }
[ -s "$out/density.txt" ] || { echo "noise_density: no density.txt written" >&2; exit 1; }
cp "$run/run.txt" "$out/run.txt"
echo "noise_density: wrote $out/density.txt"
