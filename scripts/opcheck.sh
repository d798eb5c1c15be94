#!/bin/bash
# Leaf cell operating points
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
combined=$PDK_ROOT/sky130A/libs.tech/combined
hd_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
work=$root/build/opcheck
cells="${OPCHECK_CELLS:-bias fb_ladder ea isense_core ramp blank vco zcd driver power_stage spwm_logic}"
corners="tt ss_cold ff_hot"
mkdir -p "$work"

# write the corner header
header() {
  case $1 in
    tt) process=tt; rescap=typical; respar=nom; cappar=nom; temp=25; vdd=1.8; vbat=3.6 ;;
    ss_cold) process=ss; rescap=high; respar=high; cappar=high; temp=-40; vdd=1.62; vbat=3.3 ;;
    ff_hot) process=ff; rescap=low; respar=low; cappar=low; temp=85; vdd=1.98; vbat=4.2 ;;
  esac
  cat <<HEAD
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $combined/continuous/parameters_fet_$process.spice
.include $combined/continuous/parameters_res_$respar.spice
.include $combined/continuous/parameters_cap_$cappar.spice
.include $combined/continuous/models_global.spice
.include $combined/continuous/models_fet.spice
.include $combined/continuous/models_bjt.spice
.include $combined/continuous/models_diodes.spice
.include $combined/continuous/models_resistors.spice
.include $combined/continuous/models_capacitors.spice
.include $combined/corners/$process.spice
.include $combined/corners/$process/specialized_cells.spice
.include $combined/rescap/res_${rescap}__cap_${rescap}.spice
.include $combined/rescap/res_${rescap}__cap_${rescap}__lin.spice
.temp $temp
.param vdd=$vdd vbat=$vbat
HEAD
}

# keep the model checks, so no ng_nomodcheck here
cat > "$work/.spiceinit" <<'INIT'
set num_threads=1
set ngbehavior=hsa
INIT

failures=0
printf '%-12s %-8s %-6s %s\n' cell corner result messages
for corner in $corners; do
  for cell in $cells; do
    echo "running $cell at $corner" >&2
    run=$work/$corner/$cell
    mkdir -p "$run"
    cp "$work/.spiceinit" "$run/"
    deck=$run/run.sp

    # build the deck
    head -1 "$root/benches/opcheck/$cell.sp" > "$deck"
    header "$corner" >> "$deck"
    if [ "$cell" = spwm_logic ]; then
      echo ".include $hd_spice" >> "$deck"
    fi
    echo ".include $root/cells/$cell.sp" >> "$deck"
    tail -n +2 "$root/benches/opcheck/$cell.sp" >> "$deck"
    printf '.control\nop\nprint all\n.endc\n.end\n' >> "$deck"

    # run and scan the log
    (cd "$run" && timeout 600 ngspice -b run.sp > run.log 2>&1)
    status=$?
    model=$(awk '
      /Checking parameters for BSIM/ { device = $NF; sub(/:.*/, "", device); sub(/^xcell\./, "", device) }
      /^Fatal: / && / = / { fatal[device] = fatal[device] (fatal[device] ? "," : "") $2; if (!(device in seenfatal)) { seenfatal[device] = 1; fatals[++nfatal] = device } }
      /^Warning: / && / = / {
        if (!(device in list)) { order[++count] = device; list[device] = $2 } else { list[device] = list[device] "," $2 }
      }
      END {
        for (i = 1; i <= nfatal; i++) printf "fatal %s(%s) ", fatals[i], fatal[fatals[i]]
        for (i = 1; i <= count && i <= 6; i++) printf "%s(%s) ", order[i], list[order[i]]
        if (count > 6) printf "and %d more devices ", count - 6
      }
    ' "$run/run.log")
    other=$(grep -iE 'error|fatal|singular|not converge|timestep too small|stepping failed' "$run/run.log" \
      | grep -vE '^(Warning|Fatal): [A-Za-z0-9]+ = |^Fatal error: detected|incomplete or empty netlist' | sort -u | head -2 | tr '\n' ' ')
    messages="$model$other"
    if [ $status -ne 0 ] || grep -q '^Fatal: ' "$run/run.log" || ! grep -q ' = ' "$run/run.log"; then
      result=FAIL
      messages="exit $status; $messages"
    elif [ -n "$messages" ]; then
      result=WARN
    else
      result=clean
    fi
    [ "$result" = clean ] || failures=$((failures + 1))
    printf '%-12s %-8s %-6s %s\n' "$cell" "$corner" "$result" "$messages"
  done
done
echo "$failures of $(( $(echo $cells | wc -w) * $(echo $corners | wc -w) )) runs not clean" >&2
[ $failures -eq 0 ]
