#!/bin/sh
# Block flow of the wake-request combiner

# Run from the project's root: PYTHON names the project's Python, and FLOW_HOME OpenROAD-flow-scripts.
# The script builds the block on the uplatile platform in build/block, and the same design on the
# kit's sky130hd platform in build/block_kit for the comparison in doc/block.md.
set -eu
: "${FLOW_HOME:?names the flow folder of OpenROAD-flow-scripts}"
: "${PYTHON:?names the project's Python}"
: "${PDK_ROOT:?names the folder of the installed PDK}"
root=$(pwd)

# Inputs digest
# Skip the flow when its inputs are unchanged, so that make check after make places and routes once.
digest=$(cat flow/block.sh flow/platform/* flow/wrapper/* build/views/lib/*tt*.lib build/views/lef/*.lef \
    build/gds/uplatile__*.gds | sha256sum | cut -d ' ' -f 1)
if [ -f build/block/6_final.def ] && [ -f build/block_kit/6_final.def ] \
    && [ "$(cat build/block/inputs.sha256 2>/dev/null)" = "$digest" ]; then
    echo "block: build/block and build/block_kit are up to date with their inputs"
    exit 0
fi

# Run one block
# Give the library (uplatile or kit), the folder and the design configuration.
run_block() {
    library=$1 block=$2 config=$3
    rm -rf "$block"
    mkdir -p "$block"

    # Synthesise
    echo "block: synthesising flow/wrapper/wrapper.v to the $library library in $block"
    UPLATILE_ROOT=$root UPLATILE_BLOCK=$root/$block UPLATILE_LIBRARY=$library \
        yosys -q -l "$block/synth.log" -c flow/wrapper/synth.tcl || { echo "block: synthesis failed; see $block/synth.log"; return 1; }

    # Place and route
    echo "block: placing and routing $block with OpenROAD-flow-scripts"
    started=$(date +%s)
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/$config" WORK_HOME="$root/$block" \
        UPLATILE_ROOT="$root" \
        UPLATILE_TAP_DISTANCE="$($PYTHON -m uplatile.template tap_distance)" \
        UPLATILE_RAIL_WIDTH="$($PYTHON -m uplatile.template rails.width)" \
        finish > "$block/flow.log" 2>&1 || { tail -n 30 "$block/flow.log"; echo "block: the flow failed; see $block/flow.log"; return 1; }
    echo $(( $(date +%s) - started )) > "$block/flow_seconds"
    echo "block: $block took $(cat "$block/flow_seconds") s to place and route"

    # Keep the results
    results=$block/results/$(sed -n 's/^export PLATFORM = //p' "$config")/wrapper/base
    for name in 6_final.odb 6_final.gds 6_final.def 6_final.spef 6_final.sdc 6_final.v; do
        cp "$results/$name" "$block/"
    done
    echo "block: wrote $block/6_final.odb, .gds, .def, .spef, .sdc and .v"
}

# Both blocks side by side
# Run the two flows at once, since each uses about one core.
mkdir -p build
run_block uplatile build/block flow/wrapper/config.mk > build/block.out 2>&1 &
project=$!
run_block kit build/block_kit flow/wrapper/kit.mk > build/block_kit.out 2>&1 &
kit=$!
status=0
wait $project || status=1
wait $kit || status=1
cat build/block.out build/block_kit.out
[ $status -eq 0 ] || { echo "block: a flow failed"; exit 1; }

# Count the row cells
$PYTHON -m uplatile.block count build/block/6_final.def
echo "$digest" > build/block/inputs.sha256
