Surrogate study
===============

.. begin generated scores
.. end generated scores
