#!/bin/sh
# Runs a deck outside CI and checks that every FIGURE is printed
#   run.sh NAME FIGURE...                  benches/extra/NAME.sp with plain ngspice at typical, in build/extra/NAME
#   run.sh --corners LIST NAME FIGURE...   bench NAME of benches/extra/corners.toml through signoff sim at
#                                          each corner of LIST (commas between), in build/extra/corners/NAME
set -eu

corners=
if [ "${1:-}" = --corners ]; then
  corners=$2
  shift 2
fi
name=$1
shift
root=$(cd "$(dirname "$0")/../.." && pwd)

fail() {
  echo "$name: $1" >&2
  exit 1
}

# every FIGURE must stand in FILE as a number
check_figures() {
  for figure in "$@"; do
    value=$(sed -n "s/^$figure = //p" "$figures_file" | tail -n 1)
    case $value in
      '' | *nan* | *inf*) fail "figure $figure missing or not a number in $figures_file" ;;
    esac
  done
}

# signoff supplies models, temperature and vdd at each corner, and keeps each
# corner's run in a folder of its own
if [ -n "$corners" ]; then
  command -v signoff >/dev/null || fail "signoff not found"
  out=build/extra/corners/$name
  cd "$root"
  status=0
  signoff sim benches/extra/corners.toml "$name" --corner "$corners" -j 2 --out "$out" || status=$?
  [ "$status" -eq 0 ] || fail "signoff sim exited with $status, see $out/spec/$name"
  for corner in $(echo "$corners" | tr , ' '); do
    dir=$out/spec/$name/$corner
    [ -f "$dir/run.log" ] || fail "no run at $corner in $dir"
    figures_file=$dir/figures.txt
    cat "$dir/run.log" "$dir/post.log" 2>/dev/null | grep -E '^[a-z0-9_]+ = ' >"$figures_file" || true
    check_figures "$@"
  done

  # one row a figure, one column a corner
  printf '%-16s' figure
  for corner in $(echo "$corners" | tr , ' '); do printf ' %14s' "$corner"; done
  echo
  for figure in "$@"; do
    printf '%-16s' "$figure"
    for corner in $(echo "$corners" | tr , ' '); do
      printf ' %14s' "$(sed -n "s/^$figure = //p" "$out/spec/$name/$corner/figures.txt" | tail -n 1)"
    done
    echo
  done
  exit 0
fi

dir=$root/build/extra/$name
spiceinit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/.spiceinit

command -v ngspice >/dev/null || fail "ngspice not found"
[ -f "$spiceinit" ] || fail "$spiceinit not found"

# fresh run folder with the deck and the kit's .spiceinit side by side
rm -rf "$dir"
mkdir -p "$dir"
cp "$root/benches/extra/$name.sp" "$dir/"
cp "$spiceinit" "$dir/"
cd "$dir"

status=0
PDK=ihp-sg13g2 ngspice -b "$name.sp" >run.log 2>&1 || status=$?
[ "$status" -eq 0 ] || fail "ngspice exited with $status, see $dir/run.log"

# ngspice keeps going after a bad control line, so any error fails the run
if grep -q '^Error' run.log; then
  grep '^Error' run.log >&2
  fail "errors in $dir/run.log"
fi

grep -E '^[a-z0-9_]+ = ' run.log >figures.txt || true
figures_file=figures.txt
check_figures "$@"
cat figures.txt
