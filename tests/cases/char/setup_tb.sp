* Setup bench of tests/test_char_setup.sh (its own deck: no code of char/ or indep/).
* WL falls with its 50 % point at TW ns (X + 1); BL goes from OLD to NEW with its 50 % point X ns before;
* both ramps RAMP ns (a table slew of RAMP x 0.6); load C on Q and on Q_N. Q and Q_N are sampled
* 10 ns and 20 ns after WL's fall: the value is stored when both are within 10 % of VDD of their rails
* at both times (the script judges). Placeholders @NAME@ are filled in by the test script.
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@
.option gmin=1e-15 method=gear
VPWR vpwr 0 @VDD@
VPB vpb 0 @VDD@
VGND vgnd 0 0
VNB vnb 0 0
VWL wl 0 pwl(0 @VDD@ @TW0@n @VDD@ @TW1@n 0)
VBL bl 0 pwl(0 @OLD@ @TB0@n @OLD@ @TB1@n @NEW@)
X1 @NODES@ @SUBCKT@
CQ q 0 @C@p
CQN qn 0 @C@p
.control
set noaskquit
tran 1p @TEND@n 0 1p
meas tran q1 find v(q) at=@S1@n
meas tran n1 find v(qn) at=@S1@n
meas tran q2 find v(q) at=@S2@n
meas tran n2 find v(qn) at=@S2@n
echo RES $&q1 $&n1 $&q2 $&n2
quit
.endc
.end
