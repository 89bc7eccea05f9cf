#!/bin/bash
# Merge with an unread LEF case
set -u
echo "merge unread LEF: flow/merge.py given a technology LEF that does not exist, against the merge of the same routed alu8_sel"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
bin="$root/.venv/bin"
work=$(mktemp -d -t review5_merge.XXXXXX)
export CALM_JOBS=${CALM_JOBS:-3}

finish() {
    rm -rf "$work"
    exit "$1"
}

# Copy the project, so that builds stay out of the checkout
echo "copying the project to $work"
rsync -a --exclude .venv --exclude .git --exclude build "$root/" "$work/"
cd "$work"
export PYTHONPATH="$work" PYTHONDONTWRITEBYTECODE=1

# Route the block with its own merge
echo "building the cells and routing alu8_sel"
"$bin/calm" build all > build.log 2>&1 || { tail -n 20 build.log; echo "cannot judge: calm build failed"; finish 2; }
"$bin/calm" block alu8_sel --no-signoff > flow.log 2>&1 || { tail -n 20 flow.log; echo "cannot judge: the flow failed"; finish 2; }
out="$work/build/block/alu8_sel"
good=$("$bin/python" "$here/count.py" "$out/final.gds" alu8_sel) || { echo "cannot judge: $good"; finish 2; }
echo "calm block's final.gds: $good via instances"

# Merge again with the technology LEF path pointing at no file
echo "merging again with $out/platform/absent.lef in place of tech.lef"
lefs="$out/platform/absent.lef $(ls "$work"/lef/calm12t.lef "$work"/lef/calm_sc12t__*.lef | tr '\n' ' ')"
gds=$(ls "$work"/build/gds/calm_sc12t__*.gds | tr '\n' ' ')
klayout -zz -rd "tech=$out/platform/calm.lyt" -rd "lefs=$lefs" -rd "gds_files=$gds" -rd "def_file=$out/final.def" \
    -rd top=alu8_sel -rd "out=$work/unread.gds" -r flow/merge.py > merge.log 2>&1
status=$?
echo "merge.py exited $status: $(grep -c 'Invalid via name' merge.log) 'Invalid via name' warnings; $(tail -n 1 merge.log)"
if [ "$status" -ne 0 ]; then
    echo
    echo "merge.py refused the unread LEF"
    finish 0
fi
lost=$("$bin/python" "$here/count.py" "$work/unread.gds" alu8_sel) || { echo "cannot judge: $lost"; finish 2; }
echo "the second merge: $lost via instances"
echo
if [ "$lost" -lt "$good" ]; then
    echo "FAULT PRESENT: merge.py exited 0 and wrote a block with $lost of its $good via instances, without reading the technology LEF"
    finish 1
fi
echo "the second merge kept every via"
finish 0
