#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossed
rm -rf "$out" && mkdir -p "$out"
corners=$(sed -n 's/^name = "\([a-z_]*\)".*/\1/p' benches/crossed.toml | grep -v '^cockcrowref')
benches="startup powerup loop psrr powerdown trim"
for corner in $corners; do
    for bench in $benches; do
        echo "$bench $corner"
    done
done | xargs -P "${JOBS:-4}" -L 1 sh -c '
    signoff sim benches/crossed.toml "$0" --corner "$1" --samples 0 -j 1 --out "build/crossed/$0_$1" > "build/crossed/$0_$1.log" 2>&1 || true'
for corner in $corners; do
    for bench in $benches; do
        grep -E "^($bench $corner:|row )" "$out/${bench}_${corner}.log" || echo "$bench $corner: no figures, see $out/${bench}_${corner}.log"
    done
done | tee "$out/summary.txt"
