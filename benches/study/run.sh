#!/bin/sh
set -e
deck=$1
name=$(basename "$deck" .spice)
here=$(dirname "$0")
run=build/study/$name
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2

rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/"
cp "$here/dice_dffr.inc" "$deck" "$run/"
cd "$run"
ngspice -b "$name.spice" > "$name.log" 2>&1
if grep -q "^Error" "$name.log"; then
  echo "$name: ngspice reported errors, see $run/$name.log"
  exit 1
fi
grep -E '^(strike|critical|edge) ' "$name.log"
