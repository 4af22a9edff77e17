# Pump: the matching amplifier ran out of output swing above 0.75 V

The first matching amplifier was a complementary input pair with one current-mirror load per pair, both outputs tied to the sink gate (vnc). With out above about 0.75 V only the NMOS pair conducts, and its output device then has its drain at vnc (about 0.42 V) below its own source (out minus one gate-source voltage). The amplifier lost its gain, rep fell 120 mV below out at out = 0.88 V, and the cp bench gave 3.8 % mismatch at 27 C and 7.3 % at 125 C (tt, stand-in bias).

Each input pair now feeds vnc through mirrors only (a symmetrical OTA per pair, the two summed at vnc), so the input devices no longer sit on the output node and vnc can sit anywhere between the rails. The same bench gave 0.51 % worst mismatch over out = 0.3 V to 0.9 V and -40 to 125 C.

The dummy-node buffer uses the same amplifier as a follower. It must absorb the whole pump current while only one of up and dn is steered away from out, and with 20 uA tails it then lets dum move up to 0.16 V from out. The 1 pF on dum holds it to about 25 mV through a 1 ns one-sided pulse, which covers operation in lock.
