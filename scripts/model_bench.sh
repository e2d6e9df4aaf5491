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

decks="model_front model_settle model_comparator model_cdac"
[ "$mode" = full ] && decks="model_dc $decks"

# The corner's vdd and vref are set again after each deck's own defaults,
# because the last .param wins. The dc deck stops after the eight DC inputs,
# which is all that the model is compared on.
for deck in $decks; do
  source="benches/$deck.sp"
  stop=
  if [ "$deck" = model_dc ]; then
    source=benches/dc.sp
    stop="s|^tran 0.5n 10u 0 2n\$|tran 0.5n 8u 0 2n|"
  fi
  sed -e "s|\$ROOT|$PWD|g" -e "$stop" \
      -e "s|^\.include \.\./cells/fs_adc\.spice|.include \$SIGNOFF_HEADER\n.include \$SIGNOFF_NETLIST\n.include $PWD/cells/fs_adc.spice|" \
      -e "s|^\.control|.param vdd=$SIGNOFF_VDD vref=$SIGNOFF_VREF\n.control|" \
      "$source" > "$SIGNOFF_DIR/$deck.sp"
done
if [ "$mode" = full ] && ! grep -q "^tran 0.5n 8u 0 2n$" "$SIGNOFF_DIR/model_dc.sp"; then
  echo "model_dc.sp kept the dc bench's stop time" >&2
  exit 1
fi

run() {
  (cd "$SIGNOFF_DIR" && TIMEFORMAT=%U && { time ngspice -b "$1.sp" > "$1.log" 2>&1; } 2> "$1.cpu")
}

# The block decks run one after another beside the dc deck, so the bench takes
# two cores at most.
for deck in $decks; do
  if [ "$deck" = model_dc ]; then run "$deck" & else run "$deck"; fi
done
wait

for deck in $decks; do
  if grep -Eiq "^ *error|timestep too small|simulation\(s\) aborted|interrupted due to error|failed!|no such vector" "$SIGNOFF_DIR/$deck.log"; then
    echo "ngspice failed on $deck.sp, see $SIGNOFF_DIR/$deck.log" >&2
    exit 1
  fi
  echo "${deck#model_}_cpu_s = $(cat "$SIGNOFF_DIR/$deck.cpu")"
done

if [ "$mode" = full ]; then python3 -m model; else python3 -m model blocks; fi
