PCell preprocessing in a shared temp folder
===========================================

The kit's PCell library preprocesses each device module into ``<temp folder>/<module>_pre.py`` and deletes that file once the module is loaded. Two drawing processes on one machine therefore remove each other's files. With two fresh clones of b2cd0c0 drawing at once (``make -j3 gds`` in each), at least one build stopped in each of three tries with ``FileNotFoundError`` on ``/tmp/rfnmosHV_code_pre.py``, ``/tmp/pnpMPA_code_pre.py`` or ``/tmp/rfnmos_code_pre.py``. The kit prints the module's own path in place of the temp file in some of these tracebacks, which makes the kit look damaged when it is not.

The layout rules now start every ``layout/draw.py`` process with ``TMPDIR`` set to its own folder under ``build/tmp/``, one for each cell and one for the pictures. The same two-clone race on 3fb247b passed three times out of three.
