Aggregation core output noise estimate at CX
* cells: ladder agg3 core bias amp16 mux2 sar_dac comp

.param ispot=50n

* supply
VDD VDD 0 {vdd}

* ladder ends
VLL LL 0 0.885 ac 0
RLL LL VLADL 100
CLL VLADL 0 100n
VLH LH 0 0.915
RLH LH VLADH 100
CLH VLADH 0 100n

* photocurrents, spot on the centre pixel
ICOL0 COL0 0 {0.06*ispot}
ICOL1 COL1 0 {1.04*ispot}
ICOL2 COL2 0 {0.06*ispot}
IROW0 ROW0 0 {0.06*ispot}
IROW1 ROW1 0 {1.04*ispot}
IROW2 ROW2 0 {0.06*ispot}
CCOL0 COL0 0 0.15p
CCOL1 COL1 0 0.15p
CCOL2 COL2 0 0.15p
CROW0 ROW0 0 0.15p
CROW1 ROW1 0 0.15p
CROW2 ROW2 0 0.15p

* amplifiers, bias and converter as in the channel
.include benches/blocks/core_load.inc

XCORE VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX CX CY CY IBC IBD VDD 0 core

.control
set noaskquit
* small-signal .noise at the operating point: an estimate, not a transient noise figure
noise v(cx) VLL dec 20 1 100meg 
setplot noise2
let total_uv = sqrt(onoise_total^2) * 1e6
echo "noise ispot=50n cx_rms_uv=$&total_uv (1 Hz to 100 MHz, .noise estimate)"
.endc

.end
