* Sequencer co-simulation

.subckt seq_cosim VDDD VSS clk rst_n en ready_p ready_n asleep bias_en floor_en handover unclamp unmute ready

* Input wire loads
xcclk clk VSS cparasitic C=5f
xcrst rst_n VSS cparasitic C=5f
xcen en VSS cparasitic C=5f
xcreadyp ready_p VSS cparasitic C=5f
xcreadyn ready_n VSS cparasitic C=5f
xcasleep asleep VSS cparasitic C=5f

* Sample inputs at half of VDDD
* Bridge thresholds and levels follow the vdig parameter rather than the VDDD
* node, so the bench must hold VDDD at vdig.
ainputs [%vd(clk VSS) %vd(rst_n VSS) %vd(en VSS) %vd(ready_p VSS) %vd(ready_n VSS) %vd(asleep VSS)]
+ [clk_d rst_n_d en_d ready_p_d ready_n_d asleep_d] seq_input
.model seq_input adc_bridge (in_low={vdig/2} in_high={vdig/2} rise_delay=1n fall_delay=1n)

* Run the RTL in Icarus
* Ports map in the order the module declares them. The flops are cleared only
* by EN or RST_N low, as on silicon, so start every bench with one of them low.
* The signoff runner replaces $ROOT with the project root, and make rtl builds
* the image.
asequencer [clk_d rst_n_d en_d ready_p_d ready_n_d asleep_d]
+ [bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* Drive outputs with real edges
aoutputs [bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_d]
+ [%vd(bias_en_drive VSS) %vd(floor_en_drive VSS) %vd(handover_drive VSS) %vd(unclamp_drive VSS) %vd(unmute_drive VSS) %vd(ready_drive VSS)]
+ seq_output
.model seq_output dac_bridge (out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=20n t_fall=20n)

* Output impedance of about 1 kohm
xrbias bias_en_drive bias_en VSS rppd w=1u l=3.5u m=1 b=0
xrfloor floor_en_drive floor_en VSS rppd w=1u l=3.5u m=1 b=0
xrhandover handover_drive handover VSS rppd w=1u l=3.5u m=1 b=0
xrunclamp unclamp_drive unclamp VSS rppd w=1u l=3.5u m=1 b=0
xrunmute unmute_drive unmute VSS rppd w=1u l=3.5u m=1 b=0
xrready ready_drive ready VSS rppd w=1u l=3.5u m=1 b=0

.ends seq_cosim
