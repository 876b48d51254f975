#!/bin/sh
# Run: sh layout/kit_lvs.sh   (after make layout); fails unless both cells match
set -u
deck=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
python=${PYTHON_EXE:-python3}
out=build/kit_lvs
mkdir -p $out
status=0

# The kit's reader builds MOS devices only from M lines, so our X instances of
# sg13_lv_nmos and sg13_lv_pmos are handed to it as M lines.
compare() {
    cell=$1
    shift
    cat "$@" | sed 's/^[Xx]\([^ ]* .* sg13_lv_[np]mos\)/M\1/' > $out/$cell.cdl
    rm -rf $out/$cell
    $python $deck --layout=build/layout/$cell.gds --netlist=$out/$cell.cdl --topcell=$cell \
        --run_dir=$out/$cell --run_mode=deep > $out/$cell.log 2>&1
    # run_lvs.py exits 0 on a mismatch too, so its verdict line is what counts
    if grep -q "Comparison mode: PASS (netlists match)" $out/$cell.log; then
        echo "kit LVS $cell: netlists match"
    else
        echo "kit LVS $cell: FAIL, see $out/$cell.log"
        status=1
    fi
}

compare bitcell cells/bitcell.sp
compare column_slice cells/precharge.sp cells/colmux.sp cells/write_driver.sp cells/sense_amp.sp cells/column_slice.sp
exit $status
