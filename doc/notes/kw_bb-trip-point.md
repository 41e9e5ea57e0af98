# kw_bb: where the threshold current goes in

The plan was to mirror ITH into one load, so that the trip referred to A - B would be ITH*Rs. With resistor loads at a 0.3 V output common mode this does not hold. A gain of 4 asks for I0*(Rs + 1/gm) = 75 mV, and near weak inversion I0/gm alone is about 55 mV, so 1/gm is most of the degeneration and a current put into a load moves the trip by ITH*(Rs + 1/gm), which follows the MOS corner.

ITH is therefore copied into the source of the INP-side device (MIO into S1). At the trip both pair devices carry the same current, so their Vsg differ only through the source voltages, and the gates differ by the drop that ITH leaves across Rs.

## Body effect scales the trip

With the pair bulks at VDD the two sources differ by that drop, the threshold voltages follow through body effect, and the trip becomes n*ITH*Rs with the slope factor n. In bbtrip n came out at 1.13 to 1.15 over tt, ss_hot, ss_cold, ff_cold and the fast, hot, 1.08 V crossing, so the trip still follows the rppd spread within about 1%. Tying each bulk to its own source removes n (1.516 mV for 2 uA at tt), but it lowers Vsg by about 90 mV and left the pair only 30 mV above Vdsat at the fast and hot crossing. The bulks stay at VDD and ITH is sized for the factor (1.75 uA gave about 1.5 mV at tt; the offset and the ss_hot signal later set it at 4.6 uA, see kw_det-sensitivity.md).

## After the coupling

The AC-coupled baseband no longer copies ITH into the pair. The threshold is now the
difference between the two references behind C_c, 8*ITH*Rth, and the trip point
referred to A - B is that difference over the gain (kw_bb-coupling.md). MIO is gone,
the pair's sources carry equal currents, and the body-effect factor above no longer
enters the trip.
