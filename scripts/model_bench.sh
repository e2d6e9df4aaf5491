#!/usr/bin/env bash
# Model bench at one corner: the block decks, then the converter model from their runs.
# With "blocks" the whole-converter dc deck is left out, and so is the model's
# agreement with it.
set -u
mode=${1:-full}
case "$mode" in
  full | blocks) ;;
  *) echo "usage: $0 [blocks]" >&2; exit 2 ;;
esac
source scripts/ngspice_runs.sh

decks=$MODEL_BLOCK_DECKS
[ "$mode" = full ] && decks="model_dc $decks"

# The dc deck stops after the eight DC inputs, which is all that the model is
# compared on. The model takes VREF as ideal, so its dc deck feeds VREF from the
# source through 2 Ohm, without the dc bench's reference network.
prepare_model_blocks
if [ "$mode" = full ]; then
  prepare_deck benches/dc.sp model_dc "s|^tran 0.5n 10u 0 2n\$|tran 0.5n 8u 0 2n|" \
    "s|^rreference vref_source vref 100\$|rreference vref_source vref 2|" "/^creference /d"
  if ! grep -q "^tran 0.5n 8u 0 2n$" "$SIGNOFF_DIR/model_dc.sp"; then
    echo "model_dc.sp kept the dc bench's stop time" >&2
    exit 1
  fi
  if ! grep -q "^rreference vref_source vref 2$" "$SIGNOFF_DIR/model_dc.sp" || grep -q "^creference " "$SIGNOFF_DIR/model_dc.sp"; then
    echo "model_dc.sp kept the dc bench's reference network" >&2
    exit 1
  fi
fi

# The block decks run one after another beside the dc deck, so the bench takes
# two cores at most.
[ "$mode" = full ] && run_deck model_dc &
run_model_blocks
wait

for deck in $decks; do
  check_deck "$deck" "${deck#model_}" || exit 1
done

if [ "$mode" = full ]; then python3 -m model; else python3 -m model blocks; fi
