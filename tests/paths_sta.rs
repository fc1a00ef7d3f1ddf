use nejit::checks::paths::{self, Arrivals, ENDPOINTS, PERIOD, VERILOG};
use std::fs;
use std::path::{Path, PathBuf};

// The path design holds all six cells, so these tests need a lib folder whose
// ss_125C_1v08/ has sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1,
// sg13g2_lgcp_1, sg13g2_sdfbbp_1 and sg13g2_slgcp_1. NEJIT_LIB names that
// folder (default lib/); a folder with fewer files fails.
fn folder() -> PathBuf {
    let root = std::env::var_os("NEJIT_LIB").map(PathBuf::from).unwrap_or_else(|| Path::new(env!("CARGO_MANIFEST_DIR")).join("lib"));
    root.join("ss_125C_1v08")
}

fn arrivals() -> (Vec<PathBuf>, Arrivals) {
    let text = fs::read_to_string(VERILOG).expect("path netlist");
    let design = paths::parse_verilog(&text).expect("path netlist reads");
    let scratch = tempfile::tempdir().expect("scratch folder");
    paths::opensta(&design, &folder(), scratch.path()).unwrap_or_else(|e| panic!("OpenSTA on {}: {e:#}", folder().display()))
}

#[test]
fn opensta_reads_the_six_cells_and_times_every_endpoint() {
    let (libraries, arrivals) = arrivals();
    assert_eq!(libraries.len(), 6, "{libraries:?}");
    for endpoint in &ENDPOINTS {
        let arrival = paths::sta_arrival(&arrivals, endpoint, PERIOD * 1e9).unwrap_or_else(|e| panic!("{e:#}"));
        assert!(arrival > 0.0, "{} {} arrives at {arrival} ns", endpoint.pin, endpoint.edge());
    }
}

// with GATE tied high OpenSTA 3.1.0 takes D to Q as a combinational arc: the
// arrival at Q keeps the tag of ff1's launching edge, only the late arrival
// passes the latch, and the wire behind Q adds nothing because Q's slew comes
// from the disabled GATE to Q arc
#[test]
fn data_passes_the_open_latch_from_the_launching_edge() {
    let (_, arrivals) = arrivals();
    let [data] = &arrivals["lat1/D"][..] else { panic!("{:?}", arrivals["lat1/D"]) };
    let [output] = &arrivals["lat1/Q"][..] else { panic!("{:?}", arrivals["lat1/Q"]) };
    assert!(data.clock_rise && output.clock_rise, "{data:?} {output:?}");
    for (input, through) in [(data.rise, output.rise), (data.fall, output.fall)] {
        let (Some((Some(_), Some(before))), Some((None, Some(after)))) = (input, through) else {
            panic!("lat1/D {input:?}, lat1/Q {through:?}");
        };
        assert!(after > before, "lat1/Q at {after} ns, lat1/D at {before} ns");
    }
    let [load] = &arrivals["ff5/D"][..] else { panic!("{:?}", arrivals["ff5/D"]) };
    assert_eq!((load.rise, load.fall), (output.rise, output.fall));
}
