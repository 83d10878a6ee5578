# ring layout: ring tracks side by side load the nodes unequally

The first channel put the eight ring node tracks next to each other at a 0.6 µm pitch over the full width of the four stages. The extraction gave each node 80 fF of wiring, of which about 27 fF went to each neighbouring node, and those neighbours switch at 135 to 180 degrees from it, so the effective load was larger still. The outer tracks (p0 and n3) had a static net on one side, so they were loaded less than the other six, which would skew the phase spacing. Each ring track now sits between two vss shields at a 1.0 µm pitch. Two smaller effects showed up after that: an input's gate lane beside its own diode's lanes gave p0 and p3 2 fF more than the rest, and the lanes of a node grew or shrank with the height of its track. The input's lanes now sit beside static lanes, and every ring lane runs across the whole band of ring tracks, so the extraction gives 64.1 to 64.4 fF per node, with at most 2.9 fF between any two nodes (a gate and its own drain).
