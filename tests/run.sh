#!/usr/bin/env bash
# LUMTAS test run: the tcltest suite, then `signoff run` on each configuration given, then the
# open list, then one line 'N passed, N failed'. A signoff configuration counts as passed when its
# last line is SIGNOFF PASS or SIGNOFF OPEN (everything that fails is on signoff/pending), and as
# failed on SIGNOFF FAIL, SIGNOFF ERROR or no verdict at all. Exit status 1 when anything failed.
set -u
passed=0
failed=0
mkdir -p build
if [ "${1:-}" = "--no-unit" ]; then
  shift
else
  tclsh tests/all.tcl 2>&1 | tee build/unit.out
  line=$(grep -E '^all\.tcl:[[:space:]]+Total' build/unit.out | tail -1)
  if [ -z "$line" ]; then
    echo "unit tests: tcltest printed no summary"
    failed=$((failed + 1))
  else
    p=$(echo "$line" | sed -E 's/.*Passed[[:space:]]+([0-9]+).*/\1/')
    f=$(echo "$line" | sed -E 's/.*Failed[[:space:]]+([0-9]+).*/\1/')
    passed=$((passed + p))
    failed=$((failed + f))
  fi
fi
if [ -f tests/misses.test ]; then
  echo "== listed misses (tests/misses.test): cases not met yet; none counts as a failure"
  tclsh tests/all.tcl -file misses.test -notfile "" > build/misses.out 2>&1
  grep -E '^==== [^ ]+ FAILED$' build/misses.out | sed -E 's/^==== ([^ ]+) FAILED$/miss: \1/'
  grep -E '^---- Result was:$' -A1 build/misses.out | grep -vE '^(---- Result was:|--)$' | sed 's/^/  measured: /'
  line=$(grep -E '^all\.tcl:[[:space:]]+Total' build/misses.out | tail -1)
  [ -n "$line" ] || echo "misses: tcltest printed no summary (see build/misses.out)"
  echo "${line:-no summary}"
fi
for config in "$@"; do
  name=$(basename "$config" .toml)
  echo "== signoff run $config"
  start=$(date +%s)
  signoff run "$config" > "build/signoff-$name.out" 2>&1
  cat "build/signoff-$name.out"
  verdict=$(tail -1 "build/signoff-$name.out")
  echo "   ($(( $(date +%s) - start )) s wall)"
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
    *) echo "signoff $name: no PASS or OPEN verdict"; failed=$((failed + 1)) ;;
  esac
done
echo "== signoff/pending: what is not met or not built yet"
cat signoff/pending
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
