#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "edit_models.sh: $*" >&2
  exit 1
}

(($# == 1)) && [ -n "$1" ] || fail "usage: edit_models.sh FOLDER"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
target=$1
kit=$PDK_ROOT/sky130A
[ -f "$kit/libs.tech/combined/sky130.lib.spice" ] || fail "no combined model library in $kit/libs.tech/combined"
[ -d "$kit/libs.ref/sky130_fd_pr/spice" ] || fail "no device models in $kit/libs.ref/sky130_fd_pr/spice"

file=libs.tech/combined/continuous/parameters_fet_tt.spice
parameter=sw_vth0_sky130_fd_pr__nfet_01v8
from='{0.0+corner_factor*0.0}'
to='{0.05+corner_factor*0.0}'

# copy in the kit layout
# the corner files include ../../../libs.ref, so the device models are copied beside
# combined and every include resolves inside the copy
rm -rf -- "$target"
mkdir -p "$target/sky130A/libs.tech" "$target/sky130A/libs.ref/sky130_fd_pr"
cp -RL "$kit/libs.tech/combined" "$target/sky130A/libs.tech/"
cp -RL "$kit/libs.ref/sky130_fd_pr/spice" "$target/sky130A/libs.ref/sky130_fd_pr/"

# one parameter value
path=$target/sky130A/$file
old=".param $parameter = $from"
new=".param $parameter = $to"
found=$(grep -cxF -- "$old" "$path" || true)
[ "$found" = 1 ] || fail "$file: $found lines read '$old', expected exactly 1"
before=$(sha256sum "$path" | cut -d' ' -f1)
awk -v old="$old" -v new="$new" '$0 == old { $0 = new } { print }' "$path" >"$path.edited"
mv -- "$path.edited" "$path"
after=$(sha256sum "$path" | cut -d' ' -f1)
[ "$before" != "$after" ] || fail "$file: unchanged after the edit"
changed=$(diff -- "$kit/$file" "$path" | grep -c '^[<>]' || true)
[ "$changed" = 2 ] || fail "$file: the copy differs from the kit in more than one line"

echo "models: $target/sky130A/libs.tech/combined/sky130.lib.spice"
echo "changed: sky130A/$file"
echo "parameter: $parameter from $from to $to"
echo "sha256 before: $before"
echo "sha256 after: $after"
