# Start-up over 20 us with a one-unit tail reference

To save 1.9 uA the tail reference was cut from two units to one, with the tail sinks at 1:7. The
startup row then read 21.8 us at ss_hot (EN rising, X = Y = +FS) against 20 us
(`signoff run signoff/nowlan_quad.toml`, extracted core). One unit charges the gates of the
reference and both sinks (750 um of W at L = 10 um) half as fast, so the tail sink and the
precharge timer, which waits for it, start later. A try that instead cut the bias OTA's second
stage to one unit left the OTA with 54.4 deg of phase margin at ss_hot against 55 deg
(`signoff sim signoff/nowlan_quad.toml ota --corner ss_hot`) and made start-up slower still.

Fix: the tail reference keeps two units and the OTA keeps its second stage. The startup row's worst
is 18.9 us at ss_hot. The 1.9 uA stays spent, and the supply current at tt is 282.0 uA.
