# Error slicer: lv DAC under the ein cascode at slow-cold

At level code 63 the line into `ein` carries about 1 mA (the fixed branch and every level step). With the summer's cascode gate bias the hv cascode's Vgs left the lv switches and units below it 0.29 V at slow-cold, under the 0.3 V that the plan gives an lv current source. Doubling both cascodes to 120 um lifted that node to 0.35 V, but their drain capacitance on the emitters sped up the stage by about 5 ps, so the error latch sampled 6 ps after the data latch. The cascodes are back at 60 um and their gate sits 0.1 V higher (a 10 % smaller resistor above the bias diode), which gives 0.35 V at slow-cold and at most 0.73 V at fast-hot.
