ngspice warning split a printed figure
======================================

The pump bench failed on its first mismatch sample at tt. The log held the line
``i_up_0v575_ua_Warning: singular matrix: ...`` and the figure was lost.

Cause
  ngspice buffers what it prints but not its warnings, and both went to one log file. The next operating
  point started with a singular matrix, which gmin stepping then solved, and its warning landed inside
  the half-written figure line. The word "singular matrix" in that line also read as a fatal error.

Fix
  Every ngspice run now writes its warnings to a file of their own beside the log (NAME.err). Both files
  are still searched for fatal errors, but figures are read from the log alone.
