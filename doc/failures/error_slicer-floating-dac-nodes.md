# Error slicer and summer: DAC nodes with every switch off

With the level code at 0 (and, during the first operating point of the search, the trim code too), the node between each DAC cascode and its switches had no path but leakage. The calibration bench's operating point failed under gmin stepping, or landed on NaN, once the whole slice was in it.

One DAC unit now stays on at the trim and level nodes, and the other side carries one matching unit (in the fixed branch, and in a dummy branch beside the level branch), so code 32 and level 0 stay balanced. The bench also sets rshunt=1e12, which some mismatch draws need.
