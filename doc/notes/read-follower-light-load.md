# READ follower rang at ss_cold with its output switch open

After the first-stage current was doubled for the WRITE loop, the peak bench ran four times
slower at ss_cold. The held cell's follower, loaded only by the comparator and the open
output switch, had a loop gain that stayed near 0 dB from 50 to 800 MHz and crossed at about
800 MHz with negative phase margin, so it rang for the whole hold. The READ branch's
effective nulling resistance was mostly the on resistance of its two small switches, which
grows at ss_cold, and the first stage's gm times that resistance passed unity.

The switches of the READ branch are now wide (their resistance is a few hundred ohms at
every corner) and a 2 kOhm res_high_po sets the nulling resistance. With the output open the
follower has at least 61 degrees at every corner, and into outsel and 3 pF at least 56 degrees
(follower bench and its open-output variant, schematic).
