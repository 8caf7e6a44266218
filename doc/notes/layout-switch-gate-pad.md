# Gate pad beside the drain strip in the switches

The first DRC of the drawn core reported m1.2 (KLayout, 2 places) and met1.2 (Magic, 46 places) in the output switches and power-down devices. These 0.5 um long devices had their gate contact 0.32 um beyond the diffusion, as in the long mirror units, so the met1 pad on it lay only 0.075 um from the source and drain strips in y. In the 0.42 um wide devices the source and drain li1 and met1 are lengthened to 0.5 um to meet the li1 area rule, which brought the drain strip to 0.12 um of the pad in x.

The single-row switch blocks now place the gate contact 0.55 um beyond the diffusion, and the pad gains 0.3 um of clearance. The arrays keep 0.32 um, since their gates are at least 1 um long and the pad sits well clear of both strips.
