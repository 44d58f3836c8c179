#!/usr/bin/env bash
# One gm/ID sweep: tables/run.sh DEVICE_CORNER [post] (e.g. sg13_hv_nmos_tt), run in build/tables/DEVICE_CORNER,
# or with post, as the extracted netlist sets the devices (pre_layout=0), in build/tables/post/DEVICE_CORNER.
set -euo pipefail
name=$1
layout=${2:-pre}
device=${name%_*}
corner=${name##*_}
# Every length that design/ota/choices.toml allows must be one of these grid lines,
# because truslew size refuses a length that the tables would have to interpolate.
case $device in
    sg13_hv_nmos) polarity=1; lengths="0.45u 0.5u 0.6u 0.8u 1u 1.5u 2u 3u 4u 5u 10u" ;;
    sg13_hv_pmos) polarity=-1; lengths="0.4u 0.6u 0.8u 1u 1.5u 2u 3u 5u 10u" ;;
    *) echo "unknown device $device" >&2; exit 1 ;;
esac
case $corner in
    tt|ss|ff|sf|fs) ;;
    *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
case $layout in
    pre) pre_layout=1; folder=build/tables/$name ;;
    post) pre_layout=0; folder=build/tables/post/$name ;;
    *) echo "unknown layout setting $layout" >&2; exit 1 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
python=${TABLES_PYTHON:-$root/.venv/bin/python}
rm -rf "$folder"
mkdir -p "$folder"
cd "$folder"
sed -e "s/DEVICE/$device/g; s/CORNER/$corner/; s/POLARITY/$polarity/; s/LENGTHS/$lengths/; s/PRELAYOUT/$pre_layout/" \
    "$root/tables/sweep.sp" > sweep.sp

# the kit's .spiceinit, one thread and the log scan all come from truslew.spice
"$python" -m truslew.spice sweep.sp --timeout 600
[ -s table.raw ] || { echo "$folder: no table written" >&2; exit 1; }

# the packed table only gets its name after a clean run, so a broken run is repeated
"$python" -m truslew.gmid pack table.raw table.npy grid.json "$device" "$corner" --pre-layout "$pre_layout"
rm table.raw
