# Error slicer: stack check counted latch devices with a floating emitter

The stack figures in the block note took a device as conducting when its Vbe was above 0.55 V. In a CML latch the pair whose clock device is off keeps its emitter node floating about 0.6 V below its higher base, with no current, so that criterion counted it. The 0.34 V of Vce reported for the regeneration pairs at slow-cold fits such a device, since the on device's Vce is its Vbe less the swing, about 0.6 V; we did not rerun the old design to confirm it. The first run of the new design flagged the second latch's data pair at 0.28 V in the same way, and with the current criterion the lowest Vce at typical became 0.58 V.

The block bench now reads each device's collector current from the model and takes a device as conducting above 10 uA. Floating devices carry under 1 uA, and their Vce is not a model-validity question.
