# Flow report cases

These reports come from the project's own runs of `flow/run.py` on `rtl/trim_sar.sv`, copied
unchanged from the run folders (the JSON files reindented with `python3 -m json.tool`). The tests
in `tests/test_flow.py` read them with known answers.

| File | Run | Known answer |
|---|---|---|
| `met_timing.rpt` | The routed run, `report_checks` at both corners | Worst setup 398.1154 ns (slow), worst hold 0.1059 ns (fast) |
| `clean_drc.rpt` | The routed run's DRC report, empty | 0 violations |
| `clean_metrics.json` | The routed run's routing metrics | 0 of every kind |
| `short_drc.rpt` | The same block routed with one iteration of the detailed router (`DETAILED_ROUTE_END_ITERATION=1`) | 8 violations |
| `short_metrics.json` | That run's routing metrics | 8 routing violations |
| `violated_timing.rpt` | The routed block timed again in `openroad` with a 300 ns clock and 1 ns of hold uncertainty | Worst setup -301.8846 ns (slow), worst hold -0.8441 ns (fast) |
| `clean_kit_drc.lyrdb` | The kit's KLayout DRC report on the patched final GDS of a scratch run, reduced to two of its rule categories and no items | 0 violations |
| `min_area_kit_drc.lyrdb` | The same deck's report on the unpatched final GDS of that run, reduced to two categories and its first two M2.d and first M3.d items | 2 of M2.d, 1 of M3.d |

The two DRC reports were reduced by a script from reports of about 200 kB each. Their items are
unchanged.
