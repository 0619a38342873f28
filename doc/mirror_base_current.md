# Base-feed drops in the mirror

The plan asked for base-feed resistors that drop 5 mV or less. They cannot be that small, because they load the stage inputs at 1 GHz. The output stage's feed and stopper (1.6 kohm, 1.55 kohm since the stoppers are 50 ohm) drop 5 to 48 mV over the corners, and the input stage's 1.5 kohm feed drops about as much. Without a correction the output stage's current fell from 9 mA to 8.3 mA at typical and 7.2 mA at slow_hot (block testbenches of the design work, not kept in the repository).

Each reference leg in `vga_bias` now repeats the drop. Its base is fed from its collector through the stage's feed resistance scaled by the current ratio (23.8 kohm for the output leg and 16.5 kohm for the input leg at first, and 11.5 and 8.25 kohm since the legs carry twice the current for the supply tracking), so the reference and the stage see the same drop at every corner. In the `dc` bench of the whole IP the reference legs' emitter drops follow the stages' within 4% at all five corners. The emitter resistors of the legs are the stages' own, scaled in width, so their head resistance tracks too.
