#!/bin/bash
# make crossings: each block's shortest bench once at each crossing corner, CROSSING_JOBS (4) at a time
set -u
config=crossings/kulm_clock_crossings.toml
out=build/crossings
mkdir -p "$out"

corners="ff_hot_lv ss_cold_lowrc ff_cold_highrc"
runs=("vco" "pfd" "cp --at hard=0,1" "buffer --at vc=0.5,0.8,1.1"
      "cp_block --at hard=0,1" "buffer_block --at vc=0.5,0.8,1.1" "rp_block"
      "modesw_block --at vm=-0.05,0.05")

jobs=()
for corner in $corners; do
    for run in "${runs[@]}"; do
        bench=${run%% *}
        jobs+=("signoff sim $config $run --corner $corner --out $out/${bench}_$corner > $out/${bench}_$corner.log 2>&1; echo \$? > $out/${bench}_$corner.rc")
    done
done
printf '%s\n' "${jobs[@]}" | xargs -P "${CROSSING_JOBS:-4}" -I{} sh -c '{}'

status=0
for corner in $corners; do
    for run in "${runs[@]}"; do
        bench=${run%% *}
        name=${bench}_$corner
        echo "== $bench at $corner"
        grep -E '^(row |[a-z_]+ [a-z_0-9]+( [a-z]+=[-0-9.]+)*:)' "$out/$name.log" | cut -c1-400
        if [ "$(cat "$out/$name.rc" 2>/dev/null)" != "0" ]; then
            echo "crossings: $bench at $corner failed, see $out/$name.log"
            status=1
        fi
    done
done
exit $status
