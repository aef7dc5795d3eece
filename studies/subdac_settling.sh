#!/usr/bin/env bash
# Draws doc/reports/subdac-settling.png from the step bench at one corner: studies/subdac_settling.sh [corner]
# Needs gnuplot (Debian: gnuplot-nox) and a step run of signoff/subdac.toml at that corner.
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${1:-ss_cold}
run=build/signoff/subdac/spec/step/$corner
folder=build/studies/settling
if [ ! -f "$run/run.sp" ]; then
    echo "no step run at $corner: run signoff sim signoff/subdac.toml step --corner $corner first" >&2
    exit 1
fi
command -v gnuplot >/dev/null || { echo "gnuplot is not installed" >&2; exit 1; }
rm -rf "$folder"
mkdir -p "$folder"
cp "$run"/* "$folder"/

# the deck's own control block, with the differential output written out
sed -i 's/^\.endc/wrdata wave.txt vdiff\n.endc/' "$folder/run.sp"
(cd "$folder" && ngspice -b run.sp >run.txt 2>&1)
grep -q '^settle_ns' "$folder/run.txt" || { echo "the step deck printed no settle_ns" >&2; exit 1; }
settle=$(grep '^settle_ns' "$folder/run.txt" | awk '{printf "%s%.2f", sep, $3; sep=" and "}')
edges=$(grep -E '^edge_(rise|fall) ' "$folder/run.txt" | awk '{print $3}' | tr '\n' ' ')
read -r rise fall <<<"$edges"
high=$(awk '/^level_high /{print $3 * 1e3}' "$folder/run.txt")
low=$(awk '/^level_low /{print $3 * 1e3}' "$folder/run.txt")

# both edges from their own code edge, and each one's distance from its final value against the band
gnuplot <<PLOT
set terminal pngcairo size 720,560 font ",10" noenhanced
set output "doc/reports/subdac-settling.png"
set multiplot layout 2,1 title "Sub-DAC step at $corner, schematic: settling $settle ns"
set xrange [-0.5:5]
set key bottom right
set ylabel "V(outp) - V(outn) (mV)"
plot "$folder/wave.txt" using ((\$1 - $rise) * 1e9):(\$2 * 1e3) with lines title "code 0 to 7", \
     "$folder/wave.txt" using ((\$1 - $fall) * 1e9):(\$2 * 1e3) with lines title "code 7 to 0"
band = 0.002 * abs($high - $low)
set xlabel "time from the code edge (ns)"
set ylabel "distance from final value (mV)"
set yrange [-2:2]
set arrow from -0.5,band to 5,band nohead dt 2 lc rgb "gray"
set arrow from -0.5,-band to 5,-band nohead dt 2 lc rgb "gray"
plot "$folder/wave.txt" using ((\$1 - $rise) * 1e9):(\$2 * 1e3 - ($high)) with lines title "code 0 to 7", \
     "$folder/wave.txt" using ((\$1 - $fall) * 1e9):(\$2 * 1e3 - ($low)) with lines title "code 7 to 0"
unset multiplot
PLOT
echo "wrote doc/reports/subdac-settling.png"
