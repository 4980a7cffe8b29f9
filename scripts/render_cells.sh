#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# render_cells.sh  leaf cell schematics to PNG pictures
# ------------------------------------------------------------------------------
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
out=doc/cells
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc

# picture size in pixels, width and height
declare -A size=(
    [ibias]="2600 800"
    [vref]="2800 1100"
    [divider]="1000 600"
    [comparator]="2600 1000"
    [clamp]="1500 720"
    [driver]="1700 820"
    [switch]="900 640"
)
cells=("$@")
[ ${#cells[@]} -gt 0 ] || cells=(ibias vref divider comparator clamp driver switch)

for tool in Xvfb xschem; do
    command -v $tool >/dev/null || { echo "render_cells: $tool not found" >&2; exit 1; }
done
mkdir -p $out "$HOME/.xschem"
work=$(mktemp -d)

# ---------------------------------------------------------------- display
# xschem draws pictures only through an X server, so a private Xvfb is started
# and ended here by its own process id.
Xvfb -displayfd 3 -screen 0 1920x1200x24 3>"$work/display" 2>"$work/xvfb.log" &
server=$!
trap 'kill $server 2>/dev/null; rm -rf "$work"' EXIT
for _ in $(seq 50); do
    [ -s "$work/display" ] && break
    sleep 0.1
done
[ -s "$work/display" ] || { echo "render_cells: Xvfb did not start" >&2; exit 1; }
display=:$(cat "$work/display")

# ---------------------------------------------------------------- pictures
{
    echo 'set dark_colorscheme 0'
    echo 'xschem build_colors'
    for cell in "${cells[@]}"; do
        [ -n "${size[$cell]:-}" ] || { echo "render_cells: unknown cell $cell" >&2; exit 1; }
        rm -f $out/$cell.png
        echo "xschem load $root/cells/$cell.sch"
        echo 'xschem zoom_full'
        echo "xschem print png $root/$out/$cell.png ${size[$cell]}"
    done
    echo 'exit'
} > "$work/render.tcl"

# The environment may name another kit in PDK, and the kit's xschemrc then
# stops on a dialog that nobody can close, so PDK is set to this kit.
PDK=ihp-sg13g2 DISPLAY=$display timeout 120 \
    xschem --rcfile "$rcfile" --script "$work/render.tcl" </dev/null >"$work/xschem.log" 2>&1 || {
    cat "$work/xschem.log" >&2
    echo "render_cells: xschem failed" >&2
    exit 1
}

for cell in "${cells[@]}"; do
    [ -s $out/$cell.png ] || { echo "render_cells: no picture for $cell" >&2; exit 1; }
    echo "$out/$cell.png  $(stat -c %s $out/$cell.png) bytes"
done
