Flow stalled in synthesis under CI
==================================

The ``flow`` bench routed the self-test controller in about 100 s when run by hand, but in
both clean-clone runs of ``.ci/run`` it stopped at its 12-minute limit inside Yosys's first ABC
mapping. Yosys waited on its pipe from ``yosys-abc -s``, and ABC sat idle at its prompt.

Cause. The bench gave the tools the run folder's own ``tmp`` folder as TMPDIR, and in a clone
under /tmp that path is 59 characters long. With that scratch path Yosys never saw ABC's answer.
The same run with the work folder at a short path finished, and a run by hand with the CI's
long work folder stalled in the same place, so the load of the other benches played no part.
Setting ``YOSYS_MAX_THREADS=1`` alone did not help.

Fix. ``flow/run.py`` gives the tools a short scratch folder made under /tmp for the run and
removes it afterwards. It keeps ``YOSYS_MAX_THREADS=1`` so that the netlist is the same from run
to run. With the long CI work folder the flow then finished in 94 s with the same figures.
