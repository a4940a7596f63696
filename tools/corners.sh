#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/corners
rm -rf "$out" && mkdir -p "$out"
benches="startup powerup dip trim psrr powerdown noise loop"
for bench in $benches; do
    for corner in tt slow_cold fast_hot; do
        echo "$bench $corner"
    done
done | xargs -P "${JOBS:-4}" -L 1 sh -c '
    extra=""; [ "$0" = powerdown ] && extra="--at temp=85"
    signoff sim signoff/cockcrowref.toml "$0" --corner "$1" --samples 0 $extra --out "build/corners/$0_$1" > "build/corners/$0_$1.log" 2>&1 || true'
for bench in $benches; do
    for corner in tt slow_cold fast_hot; do
        head -n 1 "$out/${bench}_${corner}.log"
    done
done | tee "$out/summary.txt"
if grep -q -v -E '^[a-z]+ [a-z_]+( temp=[0-9.]+)?: ([a-z0-9_]+=[-0-9.e]+(, )?)+$' "$out/summary.txt"; then
    echo "corners: a bench printed no figures, see build/corners" >&2
    exit 1
fi
