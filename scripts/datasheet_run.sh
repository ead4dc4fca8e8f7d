#!/bin/sh
# Datasheet bench run
#
# usage: scripts/datasheet_run.sh BENCH CORNER extracted|schematic [AT]
# Runs one bench at one corner and keeps its spec folder under build/datasheet/runs,
# because signoff sim empties the bench's own folder on its next run.
set -eu

bench=$1
corner=$2
view=$3
at=${4:-}

# name the kept folder
name=$bench-$corner
[ -n "$at" ] && name=$name-$(echo "$at" | tr '=,' '__')
name=$name-$view
keep=build/datasheet/runs/$name

# build the command
set -- signoff sim signoff/pocalm.toml "$bench" --corner "$corner" -j 1
case $view in
  extracted) ;;
  schematic) set -- "$@" --schematic ;;
  *) echo "datasheet_run: view must be extracted or schematic, not $view" >&2; exit 2 ;;
esac
[ -n "$at" ] && set -- "$@" --at "$at"

# run it, one run of a bench at a time because each bench has one signoff folder
echo "datasheet_run: $*"
mkdir -p build/datasheet/logs build/datasheet/locks
log=build/datasheet/logs/$name.log
status=0
exec 9> "build/datasheet/locks/$bench"
flock 9
"$@" > "$log" 2>&1 || status=$?
cat "$log"

# keep the folder with its command and commit
rm -rf "$keep"
mkdir -p "$keep"
cp -r "build/signoff/pocalm.sim.$bench/spec/." "$keep/"
cp "$log" "$keep/sim.log"
# The commit named is the last one to change what the bench simulates, since later
# commits may touch only documents.
commit=$(git log -1 --format=%h -- spice schematics benches rtl layout signoff Makefile)
dirty=$(git status --porcelain -- spice schematics benches rtl layout signoff | wc -l)
{
  echo "command = $*"
  echo "commit = $commit"
  echo "changed_sources = $dirty"
  echo "exit = $status"
} > "$keep/run.txt"
flock -u 9
echo "datasheet_run: kept in $keep (exit $status)"
exit $status
