* Pocalm analog core

* OUTF, PSF and NSF return the main loop and the two floor loops. The level above ties
* them to OUT, PS and NS, and the loop benches break them there. VDDO and VSSO supply the
* output stage alone, so a bench can meter MP and MN once the stage is drawn.
.subckt pocalm_analog VDD VSS VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d OUTF PS PSF NS NSF VDDO VSSO

* level shifters from the sequencer
xlu_en VDD VSS VDDD EN wake level_up
xlu_bias VDD VSS VDDD bias_en_d bias_en level_up
xlu_floor VDD VSS VDDD floor_en_d floor_en level_up
xlu_handover VDD VSS VDDD handover_d handover level_up
xlu_unclamp VDD VSS VDDD unclamp_d unclamp level_up
xlu_unmute VDD VSS VDDD unmute_d unmute level_up

* loop-ready and asleep flags back to the sequencer
xld_p VDD VSS VDDD ready_p ready_p_d level_down
xld_n VDD VSS VDDD ready_n ready_n_d level_down
xld_asleep VDD VSS VDDD asleep asleep_d level_down

* bias distribution
xbias VDD VSS IREF bias_on bias_off vf pg nb ib_s1 ib_s2 ib_fp ib_fn ib_cb iref_fp iref_fn bias

* wake and power-down ramps, clamp and mute shunt
xwake VDD VSS pg nb bias_en floor_en handover unclamp unmute wake x1 ref2 mid vcb bias_on bias_off vf sleep sleepb hold holdb hp hn asleep wake

* common buffer
xcb VDD VSS HPCS vcb ib_cb sleepb cm_buffer

* signal path
xfb IN mid inn OUTF VSS feedback
xs1 VDD VSS vcb inn x1 ib_s1 sleep sleepb stage1
xs2 VDD VSS x1 ref2 gp gn ib_s2 sleep sleepb hold holdb hp hn stage2
xout VDDO VSSO gp gn OUT PS NS output_stage
xcomp x1 gp gn OUT VSS compensation

* floor loops
xfp VDD VSS gp PSF vcb iref_fp ib_fp ready_p holdb floor_p
xfn VDD VSS gn NSF vcb iref_fn ib_fn ready_n hold floor_n

.ends pocalm_analog
