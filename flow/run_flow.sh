#!/usr/bin/env bash
# Build the zavsat_path fixture: ORFS (ihp-sg13g2) place & route of the
# structural netlist flow/zavsat_path.v, KLayout DRC and LVS with the kit's
# decks, then copy 6_final.v / 6_final.spef / the SDC into tests/cases/path/.
#
# Environment:
#   FLOW_HOME        OpenROAD-flow-scripts flow/ folder (required)
#   PDK_ROOT         folder holding ihp-sg13g2/ (required)
#   PYTHON_EXE       Python with the klayout module, for the kit's DRC/LVS
#                    scripts (default: python3)
#   ZAVSAT_FLOW_DIR  build folder, outside the repository
#                    (default: /tmp/zavsat_flow); wiped at the start if
#                    run_flow.sh made it (or if it is empty)
#   ZAVSAT_CORES     cores to use (default: min(4, nproc))
#   OR_SEED          detailed-route seed (default: 42)
#   ZAVSAT_NO_COPY   if 1, do not copy the results into tests/cases/path/
set -euo pipefail

die() { echo "run_flow.sh: error: $*" >&2; exit 1; }
log() { echo "== run_flow.sh: $*"; }

SCRIPT_DIR=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
REPO_DIR=$(cd "$SCRIPT_DIR/.." && pwd)
CASE_DIR="$REPO_DIR/tests/cases/path"

# ---------------------------------------------------------------- checks
[[ -n "${FLOW_HOME:-}" ]] || die "FLOW_HOME is not set (the OpenROAD-flow-scripts 'flow' folder)"
[[ -f "$FLOW_HOME/Makefile" ]] || die "FLOW_HOME=$FLOW_HOME has no Makefile"
[[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ]] || die "FLOW_HOME=$FLOW_HOME has no platforms/ihp-sg13g2"
[[ -n "${PDK_ROOT:-}" ]] || die "PDK_ROOT is not set (the folder holding ihp-sg13g2/)"
KIT="$PDK_ROOT/ihp-sg13g2"
DRC_PY="$KIT/libs.tech/klayout/tech/drc/run_drc.py"
LVS_PY="$KIT/libs.tech/klayout/tech/lvs/run_lvs.py"
KIT_CDL="$KIT/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
TYP_LIB="$KIT/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
for f in "$DRC_PY" "$LVS_PY" "$KIT_CDL" "$TYP_LIB"; do
  [[ -f "$f" ]] || die "missing kit file $f (check PDK_ROOT=$PDK_ROOT)"
done
PYTHON_EXE=${PYTHON_EXE:-python3}
command -v "$PYTHON_EXE" >/dev/null || die "PYTHON_EXE=$PYTHON_EXE not found"
"$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null \
  || die "PYTHON_EXE=$PYTHON_EXE has no 'klayout' module (needed by run_drc.py/run_lvs.py)"
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || die "'$tool' not found on PATH"
done
export PYTHON_EXE
export OPENROAD_EXE=${OPENROAD_EXE:-$(command -v openroad)}
export YOSYS_EXE=${YOSYS_EXE:-$(command -v yosys)}
export TMPDIR=/tmp   # yosys needs it

NPROC=$(nproc 2>/dev/null || echo 1)
CORES=${ZAVSAT_CORES:-$(( NPROC < 4 ? NPROC : 4 ))}
export OR_SEED=${OR_SEED:-42}

BUILD=${ZAVSAT_FLOW_DIR:-/tmp/zavsat_flow}
case "$(realpath -m "$BUILD")/" in
  "$REPO_DIR"/*) die "ZAVSAT_FLOW_DIR=$BUILD is inside the repository; use a folder outside it" ;;
esac

# ---------------------------------------------------------------- set up
log "build folder $BUILD (cores: $CORES, OR_SEED: $OR_SEED)"
# Only wipe a folder that this script made (marker file) or an empty one.
if [[ -d "$BUILD" && -n "$(ls -A "$BUILD")" && ! -f "$BUILD/.zavsat_flow" ]]; then
  die "ZAVSAT_FLOW_DIR=$BUILD exists, is not empty and was not made by run_flow.sh; refusing to wipe it"
fi
rm -rf "$BUILD"
mkdir -p "$BUILD/design" "$BUILD/drc" "$BUILD/lvs"
touch "$BUILD/.zavsat_flow"
cp "$SCRIPT_DIR"/config.mk "$SCRIPT_DIR"/zavsat_path.v "$SCRIPT_DIR"/zavsat_path.sdc \
   "$SCRIPT_DIR"/*.tcl "$BUILD/design/"
TIMES="$BUILD/times.txt"
: > "$TIMES"

ORFS=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$BUILD/design/config.mk"
      WORK_HOME="$BUILD/work" NUM_CORES="$CORES" OR_SEED="$OR_SEED")
RES="$BUILD/work/results/ihp-sg13g2/zavsat_path/base"
LOGS="$BUILD/work/logs/ihp-sg13g2/zavsat_path/base"

step() {  # step NAME CMD... : run, time, log
  local name=$1; shift
  local t0=$SECONDS
  log "$name"
  if ! "$@" > "$BUILD/$name.log" 2>&1; then
    tail -n 40 "$BUILD/$name.log" >&2
    die "step '$name' failed, see $BUILD/$name.log"
  fi
  printf '%-10s %5d s\n' "$name" $(( SECONDS - t0 )) | tee -a "$TIMES"
}

cd "$BUILD"
# With SYNTH_NETLIST_FILES, a plain 'make <stage>' reruns every earlier stage,
# so 'synth' is made once and the later stages use the do-<stage> targets.
step synth     "${ORFS[@]}" synth
step floorplan "${ORFS[@]}" do-floorplan
step place     "${ORFS[@]}" do-place
step cts       "${ORFS[@]}" do-cts
step route     "${ORFS[@]}" do-route
step finish    "${ORFS[@]}" do-finish
step gds       "${ORFS[@]}" do-gds
for f in 6_final.v 6_final.spef 6_final.sdc 6_final.odb 6_final.gds; do
  [[ -s "$RES/$f" ]] || die "the flow did not write $RES/$f"
done
# The path cells must come out unchanged (name and cell type).
for pat in 'sg13g2_dfrbp_1 ff1 ' 'sg13g2_nand2_1 u_nand ' 'sg13g2_dfrbp_1 ff2 '; do
  grep -q "^ *$pat" "$RES/6_final.v" || die "6_final.v lost '$pat' (renamed or resized by the flow)"
done
# 6_final.spef must be OpenRCX's, with the platform's rcx_patterns.rules.
grep -Eq "RCX-0435\].*/rcx_patterns\.rules" "$LOGS/6_report.log" \
  || die "6_report.log shows no OpenRCX extraction with rcx_patterns.rules; 6_final.spef is not the typical-corner RCX SPEF"

# ---------------------------------------------------------------- timing
export ZAVSAT_TYP_LIB="$TYP_LIB" ZAVSAT_ODB="$RES/6_final.odb" \
       ZAVSAT_SPEF="$RES/6_final.spef" ZAVSAT_SDC="$RES/6_final.sdc"
step timing openroad -no_init -exit -threads "$CORES" "$BUILD/design/report_timing.tcl"

# ---------------------------------------------------------------- DRC
# Kit deck, all rule tables plus antenna; the chip-level density rules
# (M1.j..M5.j, TM1.c, TM2.c, AFil.g, GFil.g) are off: a 140 x 140 um block
# with three cells cannot meet them.  run_drc.py exits non-zero on violations.
step drc "$PYTHON_EXE" "$DRC_PY" --path="$RES/6_final.gds" --topcell=zavsat_path \
  --run_dir="$BUILD/drc" --mp="$CORES" --run_mode=deep --no_density --antenna
shopt -s nullglob
DRC_DBS=("$BUILD"/drc/*.lyrdb)
shopt -u nullglob
(( ${#DRC_DBS[@]} > 0 )) || die "DRC wrote no .lyrdb report in $BUILD/drc"
DRC_COUNT=$(cat "${DRC_DBS[@]}" | grep -c "<item>" || true)
grep -q "No DRC violations detected" "$BUILD/drc.log" \
  || die "run_drc.py did not report a clean layout, see $BUILD/drc.log"
[[ "$DRC_COUNT" == 0 ]] || die "DRC is not clean ($DRC_COUNT markers), see $BUILD/drc"
echo "DRC: clean (0 markers in ${#DRC_DBS[@]} report(s); density off, antenna on)" \
  | tee "$BUILD/drc_verdict.txt"

# ---------------------------------------------------------------- LVS
export ZAVSAT_KIT_CDL="$KIT_CDL" ZAVSAT_CDL_OUT="$BUILD/lvs/zavsat_path_top.cdl"
step cdl openroad -no_init -exit "$BUILD/design/write_cdl.tcl"
# openroad escapes odd names with '\'; the kit LVS reader does not expect that.
if grep -q '\\' "$BUILD/lvs/zavsat_path_top.cdl"; then
  log "renaming escaped names in the CDL"
  sed -i -e 's/\\\[/_/g; s/\\\]/_/g; s/\\//g' "$BUILD/lvs/zavsat_path_top.cdl"
fi
cat "$BUILD/lvs/zavsat_path_top.cdl" "$KIT_CDL" > "$BUILD/lvs/zavsat_path.cdl"
step lvs "$PYTHON_EXE" "$LVS_PY" --layout="$RES/6_final.gds" \
  --netlist="$BUILD/lvs/zavsat_path.cdl" --topcell=zavsat_path \
  --run_dir="$BUILD/lvs/run" --run_mode=deep
# run_lvs.py exits 0 even on a mismatch: read the verdict from its log.
if grep -q "Congratulations! Netlists match" "$BUILD/lvs.log" \
   && ! grep -q "Netlists don't match" "$BUILD/lvs.log" \
   && grep -Eq '\| Status +\| PASS' "$BUILD/lvs.log"; then
  grep -m1 "Netlists match" "$BUILD/lvs.log" | sed 's/.*: INFO : /LVS: /' | tee "$BUILD/lvs_verdict.txt"
else
  grep -E "ERROR|Status|Outcome" "$BUILD/lvs.log" | tail -n 8 >&2 || true
  die "LVS does not match, see $BUILD/lvs.log and $BUILD/lvs/run"
fi

# ---------------------------------------------------------------- fixture
STAGE="$BUILD/case"
mkdir -p "$STAGE"
cp "$RES/6_final.v"    "$STAGE/zavsat_path.v"
cp "$RES/6_final.spef" "$STAGE/zavsat_path.spef"
cp "$SCRIPT_DIR/zavsat_path.sdc" "$STAGE/zavsat_path.sdc"

# The fixture must read cleanly in OpenSTA with the kit's typ Liberty.
command -v sta >/dev/null || die "'sta' (OpenSTA) not found on PATH"
export ZAVSAT_CASE_DIR="$STAGE"
step sta_check sta -no_init -no_splash "$BUILD/design/sta_check.tcl"
if grep -Eiq "warning|error" "$BUILD/sta_check.log"; then
  grep -Ei "warning|error" "$BUILD/sta_check.log" >&2
  die "OpenSTA printed warnings/errors on the fixture, see $BUILD/sta_check.log"
fi

lib_rev() { sed -nE 's/.*revision : "\$Revision: ([^ ]+) \$".*/\1/p' "$1" | head -1; }
{
  echo "# tests/cases/path: source"
  echo
  echo "Produced by \`flow/run_flow.sh\` (OpenROAD-flow-scripts, platform ihp-sg13g2;"
  echo "DRC and LVS with the kit's KLayout decks). They change only by a rerun of"
  echo "\`bash flow/run_flow.sh\` with \$FLOW_HOME, \$PDK_ROOT and \$PYTHON_EXE set."
  echo
  echo "| file | from |"
  echo "| --- | --- |"
  echo "| zavsat_path.v | the flow's final netlist \`6_final.v\` (physical-only cells removed by ORFS) |"
  echo "| zavsat_path.spef | the flow's \`6_final.spef\`: OpenRCX with the platform's \`rcx_patterns.rules\` (typical RC corner) |"
  echo "| zavsat_path.sdc | \`flow/zavsat_path.sdc\`, the SDC given to the flow |"
  echo
  echo "Input netlist: \`flow/zavsat_path.v\` (structural, no synthesis); config: \`flow/config.mk\`."
  echo
  echo "- OR_SEED: $OR_SEED"
  echo "- NUM_CORES: $CORES"
  echo "- OpenROAD: $(openroad -version 2>/dev/null | tail -n1)"
  echo "- Yosys: $(yosys -V 2>/dev/null | head -n1)"
  echo "- KLayout: $(klayout -v 2>/dev/null | head -n1)"
  echo "- OpenSTA: $(sta -version 2>/dev/null | head -n1)"
  echo "- Liberty revision: platform typ lib (used by the flow) $(lib_rev "$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"), kit typ lib $(lib_rev "$TYP_LIB")"
  echo "- $(cat "$BUILD/drc_verdict.txt")"
  echo "- $(cat "$BUILD/lvs_verdict.txt")"
} > "$STAGE/SOURCE.md"

if [[ "${ZAVSAT_NO_COPY:-0}" != 1 ]]; then
  mkdir -p "$CASE_DIR"
  cp "$STAGE"/zavsat_path.v "$STAGE"/zavsat_path.spef "$STAGE"/zavsat_path.sdc \
     "$STAGE"/SOURCE.md "$CASE_DIR/"
  log "copied zavsat_path.{v,spef,sdc} and SOURCE.md into tests/cases/path/"
else
  log "ZAVSAT_NO_COPY=1: results left in $STAGE"
fi
log "done; run times (s):"
cat "$TIMES"
