#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
out=$root/build/seq
mkdir -p "$out"

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

# cells kept out of mapping: power-gating, probe and delay cells
dont_use="-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*"

yosys -q -l "$out/synth.log" -p "
read_liberty -lib $lib
read_slang --std 1800-2017 $root/rtl/sh_seq.sv
hierarchy -check -top sh_seq
proc
flatten
opt -full
fsm
opt
wreduce
opt_clean
techmap
opt -fast
dfflibmap -liberty $lib $dont_use
opt
abc -liberty $lib $dont_use
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/sh_seq.v
"
echo "wrote $out/sh_seq.v"
