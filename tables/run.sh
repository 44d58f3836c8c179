#!/usr/bin/env bash
# One gm/ID sweep: tables/run.sh DEVICE_CORNER (e.g. sg13_hv_nmos_tt), run in build/tables/DEVICE_CORNER.
set -euo pipefail
name=$1
device=${name%_*}
corner=${name##*_}
case $device in
    sg13_hv_nmos) polarity=1; lengths="0.45u 0.6u 0.8u 1u 1.5u 2u 3u 5u 10u" ;;
    sg13_hv_pmos) polarity=-1; lengths="0.4u 0.6u 0.8u 1u 1.5u 2u 3u 5u 10u" ;;
    *) echo "unknown device $device" >&2; exit 1 ;;
esac
case $corner in
    tt|ss|ff|sf|fs) ;;
    *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
python=${TABLES_PYTHON:-$root/.venv/bin/python}
folder=build/tables/$name
rm -rf "$folder"
mkdir -p "$folder"
cd "$folder"
sed -e "s/DEVICE/$device/g; s/CORNER/$corner/; s/POLARITY/$polarity/; s/LENGTHS/$lengths/" \
    "$root/tables/sweep.sp" > sweep.sp

# the kit's .spiceinit, one thread and the log scan all come from truslew.spice
"$python" -m truslew.spice sweep.sp --timeout 600
[ -s table.raw ] || { echo "$folder: no table written" >&2; exit 1; }

# the packed table only gets its name after a clean run, so a broken run is repeated
"$python" -m truslew.gmid pack table.raw table.npy grid.json "$device" "$corner"
rm table.raw
