* closed loop at trim 16 with the logic idle: the state after calibration of a part with no offset
* the deck defines vdd (the supply node) and names amp_out / amp_sw for its own loop break
xdut vdd 0 vref amp_out amp_sw cmp lo lo lo lo vdd lo lo lo lo lo lo
+ trim0 trim1 trim2 trim3 trim4 bandgap_analog
vlo lo 0 0
cload vref 0 2p
