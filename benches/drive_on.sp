* logic inputs of the device under test held in the ON state, through stdcell drivers on DVDD
vlogic_high logic_high 0 {dvdd}
xdrive_enable enable logic_high dvdd 0 sg13g2_buf_1
xdrive_boost boost 0 dvdd 0 sg13g2_buf_1
xdrive_hold hold 0 dvdd 0 sg13g2_buf_1
xread_enable read_enable enable_rb dvdd 0 sg13g2_buf_1
xread_hold read_hold hold_rb dvdd 0 sg13g2_buf_1
