# Input reflection of the attenuator

The attenuator's input reflection is about 0.2 (-13.3 to -14.2 dB over the five corners, `attenuator` bench), where 0.1 was aimed for. The 20 pF input block alone gives 0.08 at 1 GHz, and the switches add close to 1 pF a half at the ladder's nodes. An RC ladder can present only capacitive reactance, so nothing inside it can cancel the block's. A fit that weighted the reflection more heavily reached 0.175 and lost more in the pass band. The specification has no row on the input match, so the figure is recorded here and in the datasheet. A larger input block, or a block split around the first shunt arm, would be the next step.
