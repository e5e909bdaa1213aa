* argil_rx: the whole receiver, leaves joined

.subckt argil_rx VDD VSS EN INP INN SLICE
* INN is the coil return, held at VCMI by the bias
xbias VDD VSS EN ENB INN IB_PRE IB_VGA IB_RECT IB_PK IB_CTRL IB_SL argil_bias
xpre VDD VSS INP INN PP PN IB_PRE ENB argil_preamp
xvga VDD VSS PP PN VOP VON IGAIN IB_VGA ENB argil_vga
xrect VDD VSS VOP VON IPK ISL IB_RECT ENB PRE argil_rect
xpk VDD VSS IPK IENV ITH IB_PK CLAMP ENB PRE argil_peakdet
xctrl VDD VSS IENV IGAIN CLAMP IB_CTRL ENB argil_ctrl
xsl VDD VSS ISL ITH SLICE IB_SL ENB argil_slicer
.ends
