* caiman_phase top: analog level and the wake-up sequencer

.include core.spice
.include caiman_analog.spice
.include ../build/wake_seq/wake_seq.spice

.subckt caiman_phase vdda vddd vss pd clk iin i0 iout ready
Xanalog vdda vdda vdda vdda vdda vss pd pre pre_b iin i0 iout caiman_analog
Xseq clk pd pre pre_b ready vddd vss wake_seq
.ends caiman_phase
