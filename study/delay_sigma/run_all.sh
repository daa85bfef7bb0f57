#!/bin/sh
# ============================================================================
#  run_all.sh    Delay sigma study runs, outside CI
# ============================================================================
# From the repository root after make views. WORK holds the run folders;
# the results land in study/delay_sigma/results/. About 60 CPU-minutes a
# netlist with the offset deck, 25 without.

set -eu
WORK=${WORK:-build/delay_sigma}
STUDY=study/delay_sigma
RESULTS=$STUDY/results
mkdir -p "$WORK/head" "$WORK/chosen"

# netlists: the encoder before the change, and the one built now
git show dd64687:views/spice/log_encoder.spice > "$WORK/head.spice"
cp build/spice/log_encoder.spice "$WORK/chosen.spice"

# samples, nominal runs and one perturbation of each cause
for name in head chosen; do
    python3 $STUDY/run.py --netlist "$WORK/$name.spice" --work "$WORK/$name/samples" --seeds 1-40 \
        --workers 8 --out "$RESULTS/${name}_samples.jsonl"
    python3 $STUDY/run.py --netlist "$WORK/$name.spice" --work "$WORK/$name/nominal" --seeds nominal \
        --kinds delay --out "$RESULTS/${name}_nominal.jsonl"
    python3 $STUDY/variants.py "$WORK/$name.spice" "$WORK/$name" bias_res_plus5 rrep_plus1 offset_plus1m
    for variant in bias_res_plus5 rrep_plus1 offset_plus1m; do
        python3 $STUDY/run.py --netlist "$WORK/$name/$variant.spice" --work "$WORK/$name/$variant" \
            --seeds nominal --kinds delay --out "$RESULTS/${name}_$variant.jsonl"
    done
    python3 $STUDY/run.py --netlist "$WORK/$name.spice" --work "$WORK/$name/dn_plus5f" --seeds nominal \
        --kinds delay --extra "Cdn xdut.xreset.dn 0 5f" --out "$RESULTS/${name}_dn_plus5f.jsonl"
    python3 $STUDY/report.py "$RESULTS/${name}_samples.jsonl" --nominal "$RESULTS/${name}_nominal.jsonl" \
        --bias "$RESULTS/${name}_bias_res_plus5.jsonl" --reset "$RESULTS/${name}_dn_plus5f.jsonl" \
        --offset "$RESULTS/${name}_offset_plus1m.jsonl" --ratio "$RESULTS/${name}_rrep_plus1.jsonl" \
        --span 5.635 > "$RESULTS/${name}_report.txt"
done

# the three attempts, drawn on the netlist before the change, delay deck only
python3 $STUDY/variants.py "$WORK/head.spice" "$WORK/head" k16 area4 k16_area4
for variant in k16 area4 k16_area4; do
    python3 $STUDY/run.py --netlist "$WORK/head/$variant.spice" --work "$WORK/head/$variant" \
        --seeds 1-40 --kinds delay --workers 8 --out "$RESULTS/attempt_$variant.jsonl"
    python3 $STUDY/run.py --netlist "$WORK/head/$variant.spice" --work "$WORK/head/${variant}_nominal" \
        --seeds nominal --kinds delay --out "$RESULTS/attempt_${variant}_nominal.jsonl"
done
