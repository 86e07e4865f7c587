# Error slicer: DAC units run above their nominal current

The trim and level units were sg13_lv_nmos w=2u l=0.5u at about 1.2 uA, mirrored from a diode at 0.27 V while the units sat at 0.45 to 0.55 V. At that current the devices are near weak inversion, and drain-induced barrier lowering made every unit 19 % larger than the mirror ratio at typical. The error moved with temperature, so the trim LSB read 0.86 mV at slow and 1.11 mV at fast, and the trim range at slow was only 50 mV.

Every unit and the diode are now l=2u, with the diode at 23 units. The trim LSB reads 0.95, 1.03 and 1.09 mV at slow, typical and fast (DAC part of the block bench), and the longer units also match better.
