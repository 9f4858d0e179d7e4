Slew rate read with too little overdrive
========================================

The model's first block run stepped the amplifier's input by 0.1 V and read 24 V/us of slew in fast mode, a third of
I5/Cc. The lvt input pair does not steer its whole tail current at 0.1 V, so the output moved at the pair's partial
current. The rising slew rate grew to 45, 68 and 72 V/us at 0.2, 0.4 and 0.5 V and stayed at 72 V/us at 0.6 V, so the block
run now steps the input by 0.5 V.
