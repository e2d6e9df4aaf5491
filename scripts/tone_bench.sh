#!/usr/bin/env bash
# Tone bench at one corner: the converter on transistors in chunks, then the model at the same instants
set -u
source scripts/ngspice_runs.sh

# tone and chunks
samples=64
chunks=4
chunk_samples=$((samples / chunks))
# signoff passes a parameter from --at as a number, so 3 comes as 3.0.
bin=${SIGNOFF_TONE_BIN:-29}
bin=${bin%.0}
if ! [[ $bin =~ ^[0-9]+$ ]]; then
  echo "tone bin $bin is not a whole number" >&2
  exit 2
fi
phase=0.613
dbfs=-1
jobs=${TONE_JOBS:-$((chunks + 1))}

# decks
prepare_model_blocks
for chunk in $(seq 0 $((chunks - 1))); do
  settings="chunk=$chunk chunk_samples=$chunk_samples tone_bin=$bin tone_samples=$samples tone_phase=$phase tone_dbfs=$dbfs"
  prepare_deck benches/tone.sp "tone_$chunk" "s|^\.param chunk=.*|.param $settings|" "s|tone_codes\.txt|tone_${chunk}_codes.txt|"
  if ! grep -q "^\.param $settings\$" "$SIGNOFF_DIR/tone_$chunk.sp" || ! grep -q "^\.param vdd=$SIGNOFF_VDD " "$SIGNOFF_DIR/tone_$chunk.sp"; then
    echo "tone_$chunk.sp did not take its settings" >&2
    exit 1
  fi
done

# The model's block decks take one slot, and each chunk another, at most $jobs at once.
for job in blocks $(seq 0 $((chunks - 1))); do
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
  if [ "$job" = blocks ]; then run_model_blocks & else run_deck "tone_$job" & fi
done
wait

# checks, then the model
for deck in $MODEL_BLOCK_DECKS; do
  check_deck "$deck" "${deck#model_}" || exit 1
done
for chunk in $(seq 0 $((chunks - 1))); do
  check_deck "tone_$chunk" "chunk$chunk" || exit 1
done

python3 -m model tone --bin "$bin" --samples "$samples" --chunks "$chunks" --phase "$phase" --dbfs "$dbfs"
