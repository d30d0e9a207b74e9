MIM placement origin
====================

``Layout.device`` places every PCell by the lower left corner of its active area. The ``cmim`` PCell draws no Activ, so ``layout/draw.py`` stopped with an ``IndexError`` on the first OTA cap. A device without an active area is now placed by its MIM box, which the PCell draws at the origin with Metal5 extending 0.6 um beyond it.
