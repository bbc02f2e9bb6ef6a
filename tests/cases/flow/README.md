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
