# wake_ctrl: enable, precharge and ready logic, kit standard cells, no state
block wake_ctrl {VDD VSS EN AMP_OK READY PRE PRE_B BIAS_EN BIAS_EN_B DET_EN DET_EN_B}

group "ready"
dev XRDY  sg13g2_and2_2 {A EN B AMP_OK X READY VDD VDD VSS VSS} {} "one gate from EN, so READY falls before the buffer's bias is released"

group "enable fan-out"
dev XENB  sg13g2_buf_2  {A EN X EN_I VDD VDD VSS VSS} {} "drives the delay chain, detector and precharge gates"
dev XDET  sg13g2_buf_2  {A EN_I X DET_EN VDD VDD VSS VSS} {} "detector clear follows EN at once, both edges"
dev XDETB sg13g2_inv_1  {A EN_I Y DET_EN_B VDD VDD VSS VSS} {} "complement for the detector's clear switches"

group "precharge"
dev XPRE  sg13g2_nor2b_1 {A AMP_OK B_N EN_I Y PRE VDD VDD VSS VSS} {} "PRE = EN and not AMP_OK"
dev XPREB sg13g2_inv_1  {A PRE Y PRE_B VDD VDD VSS VSS} {} "complement for the PMOS bypass switches"

group "bias enable, released late"
dev XD1   sg13g2_dlygate4sd3_1 {A EN_I X EN_D1 VDD VDD VSS VSS} {} "two delay cells hold the bias on well after READY falls"
dev XD2   sg13g2_dlygate4sd3_1 {A EN_D1 X EN_D2 VDD VDD VSS VSS} {} "second stage of the release delay"
dev XBIAS sg13g2_or2_1  {A EN_I B EN_D2 X BIAS_EN VDD VDD VSS VSS} {} "rises with EN, falls after the delay"
dev XBIASB sg13g2_inv_1 {A BIAS_EN Y BIAS_EN_B VDD VDD VSS VSS} {} "complement for the tail switches"
