#!/bin/sh
# Synthesise seq to sg13g2 standard cells
# usage: synth_seq.sh <seq.sv> <output folder>

set -e

rtl=${1:?rtl file}
out=${2:?output folder}
pdk_root=${PDK_ROOT:-/opt/pdk}
liberty=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# abc can hang without a writable TMPDIR
export TMPDIR=/tmp

mkdir -p "$out"
echo "synth_seq: $rtl -> $out/seq.json"

# map to cells and write the netlists
yosys -q -l "$out/seq_synth.log" -p "
read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top seq
synth -top seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
check -assert
write_json $out/seq.json
write_verilog -noattr $out/seq_netlist.v
"

# report the cell count
grep -E "^ +[0-9]+ +[0-9.]+ +(cells|sg13g2_)" "$out/seq_synth.log" | tail -20 || true
