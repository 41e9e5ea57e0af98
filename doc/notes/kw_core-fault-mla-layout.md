# Planted fault mla_unit_dropped no longer caught on the extracted core

The sign-off run on a clean clone (`.ci/run` on commit d094108, 2026-12-25) failed its
fault check: "no item of spec:load_error went from pass to fail" for mla_unit_dropped.

Cause: the fault's patch drew MLA with seven units in the schematic only, and its build
remade only build/kw_core.spice. Since kw_core is simulated as extracted in every row
of signoff/kaowake.toml, the load bench read the unchanged layout, whose MLA still has
eight units, and the load error stayed met.

Fix: the patch now also draws the first MLA unit of the array as a dummy tied to VSS
(layout/kw_core.tcl), so the layout and the schematic both have seven units, LVS still
matches, and the extracted core carries the missing unit into the load bench; the
fault's build remakes the layout as well (`make build/kw_core.spice layout`). The design
and the load_error row are unchanged.

After the fix, `signoff run signoff/kaowake.toml --only faults` built the patched copy
(Magic drew seven MLA units and LVS matched) and its load bench gave load_error 24.2 to
65.5% over the four corners against 6%, where the d094108 run gave 0.07 to 0.19% on the
design. The same command then began the whole specification on the unpatched copy, to
judge the fault against it; that part was stopped by hand, for lack of time, before it
gave a verdict, so the fault check itself has not yet passed in a whole run.
