Design failures
===============

Each failure met while designing tourdwa, with its cause and the fix.

Co-simulated pointer read its ports in reverse
   The first co-simulation left every select line unknown. XSPICE hands the
   co-simulated module its first port as the leftmost bit of the input vector,
   so the clock and power-down landed on the data bits. The wrapper now declares
   ascending vectors and maps each port by name.

``sim_args`` without the image's extension
   The shim looked for a file named exactly as given and loaded nothing, with
   only a warning about mismatched port counts. The model names the ``.vvp``
   file in full.
