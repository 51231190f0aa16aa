Results
=======

.. results begin (written by doc/results.py)
.. results end

Tail text stays.
