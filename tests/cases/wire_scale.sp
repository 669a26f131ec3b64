wire loads as a bench deck sees them
.include @HEADER@
.include @ROOT@/ip/strobe_wires.inc
vsupply a 0 {vdd}
clocal a 0 {cwire_local}
cblock a 0 {cwire_block}
.control
op
let local_ff = @clocal[capacitance] * 1e15
let block_ff = @cblock[capacitance] * 1e15
echo "cwire_local_ff = $&local_ff"
echo "cwire_block_ff = $&block_ff"
.endc
.end
