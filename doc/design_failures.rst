Design failures
===============

Each entry is a failure seen in simulation while the first cut was built, with its cause and the fix that is now in the cells.

Start-up branch left on
-----------------------
The first start-up branch had one 0.15/10 um PMOS pull-up against a 2/1 um NMOS detector. At tt, 27 C the detector could not win, so SENSE stayed at 0.27 V and the start-up NMOS drew current out of GD. The mirror was then unbalanced and node B sat 10 mV above node A. The detector is now ten times wider, and the pull-up is two long PMOS devices in series. SENSE is now below 7 mV at every corner and temperature.

Start-up too slow when hot
--------------------------
With four pull-up devices in series, the leakage of the detector at 125 C nearly matched the pull-up. At ss, 125 C the bias was still 3% low 20 us after the ramp. We now use two pull-up devices in series and a 2 um detector length, and the bias settles within 10 us of the ramp at every corner.

Core over its current budget
----------------------------
The first core drew 22 uA at tt, 1.2 V, 27 C, more than the whole sensor may. The follower bias currents, the sink reference and the CTAT follower now run at I_B/2. The calibration copies have their gates switched off outside calibration instead of dumping their current. The core now draws about 11 uA.

Trim step twice its size
------------------------
The trim reference diode was a different device from the bit-7 unit and sat in deep weak inversion, so code 128 gave 0.26 uA where 0.14 uA was planned. The reference is now drawn exactly as bit 7 and fed with 0.15 I_B. The step is 0.49 mV, against 0.4 mV planned.

Supply sensitivity of the unprotected mirrors
---------------------------------------------
With plain long-channel PMOS copies and NMOS followers, the drain voltages followed VDD. From 1.08 to 1.32 V at tt, 25 C, I_B moved by 6% and the ratio I_P/I_C by 1.26%, which reads as about 2.5 C. Every PMOS copy is now cascoded from a bias line PC, and XMN2 and the three followers are self-cascoded. The ratio now moves by 0.08 to 0.09% at tt, ss and ff.

PMOS self-cascode does not work in this kit
-------------------------------------------
A self-cascode PMOS (a wide, short device under the long one, gates joined) gave the long device only 15 to 35 mV of V_SD, because the short device has the higher threshold. The PMOS cascodes therefore have their own gate line PC, made by a narrow diode that carries I_B/2. NMOS self-cascodes give 90 to 130 mV and are used.

C-side sink short of current when hot
-------------------------------------
The C-side follower's sink was 1.75 I_B, but I_P reaches 1.7 I_B at ff, 125 C. The shunt then had nothing left to regulate with, and XC rose 1.5 mV above its partner. The sink is now 3 I_B.
