#!/usr/bin/env bash
set -u -o pipefail
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
corners="ff_hot ss_cold_bcs ff_cold_wcs ss_hot_metal"
benches="xfmr_ka coil_ka aux headroom lna ac noise sp bias"
out=build/crossings

# WINDINGS WITH SCALED SERIES RESISTANCE
# The copies differ from spice/ only in {rs} becoming {rs*metal_r} on the series resistors.
# A cell whose resistors no longer read that way stops the run rather than go unscaled.
mkdir -p $out/cells
for cell in xfmr coil; do
  sed -E 's/^(R[^ ]* [^ ]+ [^ ]+ )\{rs\}/\1{rs*metal_r}/' spice/$cell.spice > $out/cells/$cell.spice
  wanted=$(grep -cE '^R[^ ]* [^ ]+ [^ ]+ \{rs\}' spice/$cell.spice)
  scaled=$(grep -cF '{rs*metal_r}' $out/cells/$cell.spice)
  if [ "$wanted" -eq 0 ] || [ "$scaled" -ne "$wanted" ]; then
    echo "crossings: spice/$cell.spice has no series resistor of value {rs} to scale" >&2
    exit 1
  fi
done

# ONE BENCH AT ONE CORNER A RUN
failed=""
: > $out/figures.txt
for bench in $benches; do
  for corner in $corners; do
    if ! signoff sim $config $bench --corner $corner --out $out/runs/$corner/$bench -j 1 2>&1 | tee -a $out/figures.txt; then
      failed="$failed $bench/$corner"
    fi
  done
done

if [ -n "$failed" ]; then
  echo "crossings: no figures from$failed" >&2
  exit 1
fi

# TABLE FOR DOC/CROSSINGS.RST
env PYTHONPATH=python python3 -m snapbalun.crossings $out/figures.txt --out doc/crossings_table.rst
