Kowlane kit passives in many copies, for the spread of their mismatch draws
<<header>>

* each copy alone on its own source
<<devices>>

.control
set num_threads=1
op
<<resistors>>
ac lin 1 1meg 1meg
<<capacitors>>
.endc
.end
