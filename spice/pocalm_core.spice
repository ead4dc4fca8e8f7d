* Pocalm core

.subckt pocalm_core VDD VSS VDDD IN OUT HPCS IREF EN CLK RST_N READY

xanalog VDD VSS VDDD IN OUT HPCS IREF EN bias_en floor_en handover unclamp unmute ready_p ready_n asleep OUT ps ps ns ns VDD VSS pocalm_analog
xseq VDDD VSS CLK RST_N EN ready_p ready_n asleep bias_en floor_en handover unclamp unmute READY seq_cosim

.ends pocalm_core
