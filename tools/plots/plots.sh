#!/usr/bin/env bash
# Datasheet plots
set -u -o pipefail
cd "$(dirname "$0")/../.."

CONFIG=signoff/buffer.toml
RUNS=build/plots
PLOTS=doc/plots
GDS=build/layout/cgm_core.gds
MAX_BYTES=61440
JOBS=2

die() { echo "plots: $*" >&2; exit 1; }

for tool in signoff gnuplot tclsh git; do
  command -v $tool >/dev/null || die "$tool not found"
done
mkdir -p "$RUNS" "$PLOTS"

# Source of every note
commit=$(git rev-parse --short HEAD) || die "no git commit"
[ -z "$(git status --porcelain)" ] || commit="$commit+changes"
if [ -f "$GDS" ]; then core="extracted core"; else core="schematic"; fi

# One figure from a log: exactly one line `NAME = number`
figure() {
  local v
  [ -f "$2" ] || die "$2: no such file"
  v=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$" "$2" | sed 's/.* = //')
  [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || die "$2: no single line '$1 = number'"
  echo "$v"
}

# A data file that a run must have left
data_file() {
  [ -s "$1" ] || die "$1: missing or empty (the bench's run did not write it)"
  echo "$1"
}

# Supply and temperature that signoff gave a run's deck
corner_of() {
  local deck=$1 vdd temp
  [ -f "$deck" ] || die "$deck: no such file"
  vdd=$(grep -m1 -E '^\.param vdd=' "$deck" | sed 's/^\.param vdd=//')
  temp=$(grep -m1 -E '^\.temp ' "$deck" | sed 's/^\.temp //')
  [ -n "$vdd" ] && [ -n "$temp" ] || die "$deck: no .param vdd or .temp line"
  echo "$vdd $temp"
}

# Run gnuplot; any message from it is a failure, and the PNG must be small.
plot() {
  local name=$1 script=tools/plots/$1.gp png=$PLOTS/$1.png
  shift
  echo "plots: $png"
  rm -f "$png"
  gnuplot -e "out='$png'" "$@" "$script" > "$RUNS/$name.gnuplot.log" 2>&1 \
    || { cat "$RUNS/$name.gnuplot.log"; rm -f "$png"; die "gnuplot failed on $script"; }
  [ ! -s "$RUNS/$name.gnuplot.log" ] || { cat "$RUNS/$name.gnuplot.log"; rm -f "$png"; die "gnuplot warned on $script"; }
  [ -s "$png" ] || die "$png not written"
  local bytes
  bytes=$(stat -c %s "$png")
  [ "$bytes" -le $MAX_BYTES ] || { rm -f "$png"; die "$png is $bytes bytes, over $MAX_BYTES"; }
}

[ $# -eq 0 ] || die "usage: tools/plots/plots.sh"

# Bench runs, two at a time
runs=("ac tt" "thd tt" "settle tt" "gm tt" "gm ss" "gm ff" "sar tt")
declare -A running=()
failed=""
finish_one() {
  local pid rc=0
  wait -n -p pid || rc=$?
  if [ "$rc" -ne 0 ]; then
    echo "plots: ${running[$pid]} failed (exit $rc):" >&2
    tail -20 "$RUNS/${running[$pid]}.out" >&2
    failed="$failed ${running[$pid]}"
  else
    echo "plots: ${running[$pid]} done"
  fi
  unset "running[$pid]"
}
for run in "${runs[@]}"; do
  set -- $run
  while [ ${#running[@]} -ge $JOBS ]; do finish_one; done
  [ -z "$failed" ] || break
  echo "plots: signoff sim $CONFIG $1 --corner $2 --out $RUNS/$1-$2"
  signoff sim $CONFIG $1 --corner $2 --samples 0 -j 1 --out "$RUNS/$1-$2" > "$RUNS/$1-$2.out" 2>&1 &
  running[$!]="$1-$2"
done
while [ ${#running[@]} -gt 0 ]; do finish_one; done
[ -z "$failed" ] || die "runs failed:$failed"

# 1. gm against common mode at tt, ss, ff
args=()
for c in tt ss ff; do
  dir=$RUNS/gm-$c/spec/gm/$c
  corner=$(corner_of $dir/run.sp) || exit 1
  read -r vdd temp <<< "$corner"
  data=$(data_file $dir/gm.dat) || exit 1
  spread=$(figure spread_pct $dir/post.log) || exit 1
  args+=(-e "${c}_data='$data'" -e "${c}_vdd=$vdd" -e "${c}_temp=$temp" -e "${c}_spread=$spread")
done
plot gm "${args[@]}" \
  -e "note='tools/plots/plots.sh from the gm bench at tt, ss, ff (signoff sim), $core, commit $commit'"

# 2. THD spectrum at tt, by thd_post.tcl as the bench runs it
dir=$RUNS/thd-tt/spec/thd/tt
spectrum=$RUNS/thd-tt/spectrum.txt
data=$(data_file $dir/thd.dat) || exit 1
rm -f "$spectrum"
echo "plots: tclsh tools/thd_post.tcl -periods 1 -spectrum $spectrum $data"
tclsh tools/thd_post.tcl -periods 1 -spectrum "$spectrum" "$data" > "$RUNS/thd-tt/spectrum.log" \
  || die "thd_post.tcl failed on $data"
thd=$(figure thd_dbc $dir/post.log) || exit 1
amp=$(figure amp_v $dir/post.log) || exit 1
again=$(figure thd_dbc $RUNS/thd-tt/spectrum.log) || exit 1
[ "$again" = "$thd" ] || die "the spectrum's THD $again dBc differs from the bench's $thd dBc ($dir/post.log)"
data_file $spectrum > /dev/null || exit 1
harmonics=$(($(grep -c . "$spectrum") - 1))
plot thd -e "data='$spectrum'" -e "thd=$thd" -e "amp=$amp" -e "f0=10e3" -e "harmonics=$harmonics" \
  -e "note='tools/plots/plots.sh from the thd bench at tt (signoff sim), $core, commit $commit'"

# 3. Settling steps at tt
dir=$RUNS/settle-tt/spec/settle/tt
data=$(data_file $dir/settle.dat) || exit 1
rise=$(figure rise_ns $dir/post.log) || exit 1
fall=$(figure fall_ns $dir/post.log) || exit 1
plot settle -e "data='$data'" -e "rise_ns=$rise" -e "fall_ns=$fall" -e "tol=1e-3" -e "window=100e-9" \
  -e "note='tools/plots/plots.sh from the settle bench at tt (signoff sim), $core, commit $commit'"

# 4. SAR sweep
dir=$RUNS/sar-tt/spec/sar/tt
data=$(data_file $dir/trim_sweep.txt) || exit 1
residual=$(figure residual_max_lsb $dir/command.log) || exit 1
plot trim -e "data='$data'" -e "residual_max=$residual" \
  -e "note='tools/plots/plots.sh from the sar bench (trim_sar RTL in Icarus, decision model, no analog corner), commit $commit'"

# 5. Loop gain at tt, mid-supply common mode, by loop_post.tcl as the bench runs it
dir=$RUNS/ac-tt/spec/ac/tt
corner=$(corner_of $dir/run.sp) || exit 1
read -r vdd temp <<< "$corner"
bode=$RUNS/ac-tt/loop_gain.dat
rm -f "$bode"
echo "plots: tclsh tools/loop_post.tcl -bode $vdd/2 $bode $dir"
tclsh tools/loop_post.tcl -bode "$(awk "BEGIN { print $vdd / 2 }")" "$bode" "$dir" > "$RUNS/ac-tt/bode.log" \
  || die "loop_post.tcl failed on $dir"
data_file $bode > /dev/null || exit 1
plot loop_gain -e "data='$bode'" \
  -e "note='tools/plots/plots.sh from the ac bench at tt, Vcm VDD/2 (signoff sim), $core, commit $commit'"

echo "plots: done"
