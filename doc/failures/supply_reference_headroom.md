# The supply check read a good supply at 0.88 V

In the first supply check the reference amplifier's NMOS pair sat on the bandgap nodes a and b,
near 0.68 V at tt. Its tail then sat at 0.51 V and its drains a PMOS V_SG below vdd, so the pair
left saturation below about 1.14 V and vref drooped with the supply (0.388 V at 1.08 V against
0.394 V). On the supply bench at tt vok rose at 0.88 V, where vref was 0.317 V and the tap of the
divider already stood above it. The reference's current was still above 60 % of its value there,
so the check of that current did not stop it. This is the hazard of DR35.

Each R2 is now split, and the amplifier reads the taps at 60 % of a and b. vref holds within 1 mV
down to 0.9 V at tt (DC sweep of the cell alone), and the current check moved to 80 %
(doc/failures/supply_startup_chatter.md).
