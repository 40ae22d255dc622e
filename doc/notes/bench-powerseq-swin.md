# Power-sequence bench lost SW_IN's gate line

When the PGA block was added, SW_IN's closed line (sw_in_n) became a port of the calibration block, so the tap decoder can follow its timing, and the top level names the net swin. The power-sequence bench still measured v(xdut.xcal.sw_in_n), which no longer exists. Its first run at every corner printed no swin_drop_v, and the row powerseq_swin would have failed as not measured.

The bench now reads v(xdut.swin), and takes the lower of it and SW_IN's new gate line on INN (sw_inn_n). Row powerseq_mode also reads the pga line, which must stay low while VCCD is absent.
