use nejit::cells::{self, bench::Bench};
use nejit::corner::Corner;
use nejit::kit::Kit;
use nejit::pool::{Pool, PoolConfig};
use std::path::Path;
use std::time::Duration;

// one clock-to-Q delay at -40 C and then at 125 C through the same cache
#[test]
fn a_cached_delay_is_never_served_at_another_temperature() {
    let kit = Kit::from_env().expect("kit");
    let build = tempfile::tempdir().expect("build folder");
    let pool = Pool::new(PoolConfig::new(build.path(), 1, Duration::from_secs(300))).expect("pool");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let point = [(0.0966e-9, 0.0234e-12)];

    let mut delays = Vec::new();
    for corner in ["ss_m40C_1v08", "ss_125C_1v08"] {
        let corner = Corner::load(&root.join("corners").join(format!("{corner}.toml")), &kit).expect("corner");
        let bench = Bench::new(&kit, &corner, &pool, root, "sg13g2_dfrbp_1").expect("bench");
        let values = cells::ff::clock_values(&bench, &point).expect("clock arc");
        delays.push(values[0]["q_rise"]);
    }
    let stats = pool.stats();
    println!("clock to Q rise: {:.2} ps at -40 C, {:.2} ps at 125 C; {} ran, {} cached", delays[0] * 1e12, delays[1] * 1e12, stats.ran, stats.cached);

    // at 1.08 V the two corners lie within a few per cent (temperature inversion
    // near the threshold), so the bound is on any change beyond solver noise
    let change = (delays[1] - delays[0]).abs();
    assert!(change > 0.5e-12, "the cache returned the -40 C delay at 125 C ({:.3} ps apart)", change * 1e12);
    assert_eq!(stats.cached, 0, "the cache returned the -40 C delay at 125 C");
}
