* Legwake top level, hand-written: six leaf cells and the estimated wire loads between them

.subckt legwake VDD VSS VDDL VREF EN VOUT SENSE PG

* leaf cells
xbias   VDD VSS VREF en_hv en_hv_b ib_ea ib_pg ib_buf ib_lim legwake_bias
xswitch VDD VSS VDDL EN en_hv en_hv_b ea_out gate legwake_switch
xea     VDD VSS VREF SENSE ib_ea en_hv en_hv_b ea_out vref_ss legwake_ea
xbuffer VDD VSS ea_out ib_buf ib_lim isense en_hv en_hv_b gate legwake_buffer
xpass   VDD VSS gate VOUT isense legwake_pass
xpg     VDD VSS VDDL VREF vref_ss SENSE en_hv en_hv_b ib_pg PG legwake_pg

* estimated wire loads
* Metal2 at about 0.1 fF/um to the substrate, over the routes of a 200 um by 300 um floor plan.
* The routes between cells are not drawn. Nets that join only drawn cells (ib_ea, ib_buf, ib_lim,
* ea_out) carry the wiring that those cells' extraction gives, and nets that reach the pass
* device or the power-good comparator keep an estimate.
cw_en_hv   en_hv   VSS 60f
cw_en_hv_b en_hv_b VSS 60f
cw_ib_pg   ib_pg   VSS 20f
cw_isense  isense  VSS 30f
cw_vref_ss vref_ss VSS 20f
cw_gate    gate    VSS 40f
cw_sense   SENSE   VSS 30f
cw_vref    VREF    VSS 20f
* The pass device's drain runs on wide metal to the VOUT pad.
cw_vout    VOUT    VSS 200f

.ends legwake
