# ring layout: gate straps too close to the generator's diffusion bars

A metal2 strap across all the gate pads of a MOS broke M2.b at 101 places, because at l = 0.5 µm the generator leaves only 0.105 µm between the pads and the ends of the source and drain bars. The strap is now lifted 0.21 µm clear of the bar ends and joined to each pad by a short metal2 piece. At the single 0.5 µm finger of the enable inverter, the generator's own bars come within 0.19 µm of the gate pad at a corner, even with half-length diffusion vias. That device is now drawn without diffusion vias, and the script places its via1 at the far end of the contact, away from the gate. The l = 0.13 µm devices with several fingers also had their gate pads' metal1 0.08 µm apart, so a metal1 strap now joins them.
