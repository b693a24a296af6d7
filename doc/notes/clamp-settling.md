# Clamp: slow settling from the slow end

## What happened
From vctrl 0.25 V the clamp reaches 0.85 V in about 4 ns, but it takes 19 ns at typical and 29 ns at slow to stay within 10 mV.

## Cause
The pump's replica node follows vctrl only as fast as the matching amplifier can slew pgate (a few mV/ns into two MIM units). While it lags, the 20 kohm from the replica node to vctrl draws up to about 15 uA from the held node, which the clamp can only cancel with an error of 10 to 15 mV. The clamp loop itself overshot to 0.95 V with eight-to-one mirrors, and that was reduced to 0.89 V with four-to-one mirrors and a larger tail.

## Status
Not fixed. The settling stays well inside the 8 clk_div cycles (32 reference cycles) that the band search waits before its first decision, but it is more than the few reference cycles aimed for. A faster matching amplifier or a larger replica load resistor would shorten it at some cost in stability margin.
