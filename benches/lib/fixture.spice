* Bench fixture for the awake driver

* supplies
vdd VDD 0 {vdd}
vddd VDDD 0 {vdig}

* sequencer outputs held in the awake state
vawake awake 0 {vdig}
ren awake EN 1k
rbias awake bias_en_d 1k
rfloor awake floor_en_d 1k
rhandover awake handover_d 1k
runclamp awake unclamp_d 1k
runmute awake unmute_d 1k

* sequencer inputs
xcrp ready_p_d 0 cparasitic C=5f
xcrn ready_n_d 0 cparasitic C=5f
xcas asleep_d 0 cparasitic C=5f

* The awake operating point converges only with the level shifter latches hinted and a
* 1 Gohm shunt on every node. ngspice applies every .option line whatever the .if
* around it, so each bench sets the shunt itself (.option rshunt=1e9).
.nodeset v(xdut.xlu_en.q)={vdd} v(xdut.xlu_en.qbar)=0 v(xdut.xlu_bias.q)={vdd} v(xdut.xlu_bias.qbar)=0
+ v(xdut.xlu_floor.q)={vdd} v(xdut.xlu_floor.qbar)=0 v(xdut.xlu_handover.q)={vdd} v(xdut.xlu_handover.qbar)=0
+ v(xdut.xlu_unclamp.q)={vdd} v(xdut.xlu_unclamp.qbar)=0
+ v(xdut.xlu_unmute.q)={vdd} v(xdut.xlu_unmute.qbar)=0
