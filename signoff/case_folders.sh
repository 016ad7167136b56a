#!/usr/bin/env bash
# The --cases arguments of a self-test that reads case folders: the committed copy of a folder
# (tests/fixtures/<name>), and the folder beside the clone when it differs from that copy.  A
# missing folder is an error, not a skip.
#
#   signoff/case_folders.sh TEST COPY FOLDER     prints "--cases COPY [--cases FOLDER]"
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: $0 TEST COPY FOLDER" >&2; exit 2; }
test=$1 copy=$2 folder=$3
for d in "$copy" "$folder"; do
    [ -f "$d/README.md" ] || { echo "$test: $d/README.md: no such file" >&2; exit 2; }
done
if diff -rq "$copy" "$folder" > /dev/null; then
    echo "$test: $folder is the committed $copy" >&2
    echo "--cases $copy"
else
    echo "--cases $copy --cases $folder"
fi
