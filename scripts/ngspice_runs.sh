# Deck preparation and ngspice runs in $SIGNOFF_DIR, for the model and tone benches

# kick is also a bench of its own, a plain deck that signoff gives its cells, so
# here it gets the header and netlist after its title line.
MODEL_BLOCK_DECKS="model_front model_settle model_comparator model_cdac kick model_track"

# prepare_deck SOURCE NAME [SED EXPRESSION ...]
# The corner's vdd and vref are set again after each deck's own defaults,
# because the last .param wins.
prepare_deck() {
  local source=$1 name=$2
  shift 2
  local edits=()
  for expression in "$@"; do edits+=(-e "$expression"); done
  sed -e "s|\$ROOT|$PWD|g" "${edits[@]}" \
      -e "s|^\.include \.\./cells/fs_adc\.spice|.include \$SIGNOFF_HEADER\n.include \$SIGNOFF_NETLIST\n.include $PWD/cells/fs_adc.spice|" \
      -e "s|^\.control|.param vdd=$SIGNOFF_VDD vref=$SIGNOFF_VREF\n.control|" \
      "$source" > "$SIGNOFF_DIR/$name.sp"
}

prepare_model_blocks() {
  local deck
  for deck in $MODEL_BLOCK_DECKS; do
    if [ "$deck" = kick ]; then
      prepare_deck benches/kick.sp kick "1s|\$|\n.include \$SIGNOFF_HEADER\n.include \$SIGNOFF_NETLIST|"
    else
      prepare_deck "benches/$deck.sp" "$deck"
    fi
  done
}

# run_deck NAME: NAME.log, and NAME.cpu with the run's user CPU in seconds
run_deck() {
  (cd "$SIGNOFF_DIR" && TIMEFORMAT=%U && { time ngspice -b "$1.sp" > "$1.log" 2>&1; } 2> "$1.cpu")
}

# The block decks are short and run one after another.
run_model_blocks() {
  local deck
  for deck in $MODEL_BLOCK_DECKS; do run_deck "$deck"; done
}

# check_deck NAME LABEL: fails on any ngspice error, else prints LABEL_cpu_s
check_deck() {
  if grep -Eiq "^ *error|timestep too small|simulation\(s\) aborted|interrupted due to error|failed!|no such vector" "$SIGNOFF_DIR/$1.log"; then
    echo "ngspice failed on $1.sp, see $SIGNOFF_DIR/$1.log" >&2
    return 1
  fi
  echo "$2_cpu_s = $(cat "$SIGNOFF_DIR/$1.cpu")"
}
