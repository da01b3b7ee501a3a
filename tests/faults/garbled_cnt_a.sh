#!/bin/sh
# Deliberate test bug: the contact size Cnt_a is garbled from 0.16 to 0.15 um in a
# copy of the kit's deck values, and DLY1 alone is rebuilt from that copy.
# The kit's own deck, which drc runs, still holds 0.16 um.
set -eu
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
copy=build/garbled_deck
mkdir -p "$copy"
cp "$kit/tech/drc/rule_decks/layers_def.drc" "$copy/"
cp "$kit/python/sg13g2_pycell_lib/sg13g2_tech_mod.json" "$copy/"
sed 's/"Cnt_a": 0\.16,/"Cnt_a": 0.15,/' "$kit/tech/drc/rule_decks/sg13g2_tech_default.json" \
    > "$copy/sg13g2_tech_default.json"
grep -q '"Cnt_a": 0.15,' "$copy/sg13g2_tech_default.json"
cargo build --release --quiet
ODLAY_DECK=$copy ./target/release/odlay build DLY1
