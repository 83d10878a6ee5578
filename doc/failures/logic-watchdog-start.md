# Reference watchdog fired at every other start

The logic bench read STATUS = 0x1b after a clean lock at ff_cold, and the C bring-up logged lost_lock and ref_lost during a normal start at tt. The watchdog in kowlane_fbcount counted fb cycles without a change of the synchronised reference toggle, but it started counting as soon as the fb-domain reset was released, while the synchroniser and the last-seen flop still held their reset zeros. When the reference toggle happened to be low at the first two samples, three quiet cycles were counted before the synchroniser had seen the reference at all, so ref_lost rose about 140 ns after enable and the sequencer set both sticky bits. The watchdog now arms only on the first change it sees, and with that the bench's normal-lock and bring-up cases end with STATUS = 0x03 and no sticky bit at all three corners.
