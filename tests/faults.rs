use std::fs;
use std::path::Path;
use std::process::Command;

/// Every fault patch still applies to the tree, so that signoff's fault builds patch what the
/// project ships, and says in its first words that it is a deliberate test bug.
#[test]
fn fault_patches_apply_to_the_tree() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut patches: Vec<_> = fs::read_dir(root.join("tests/faults"))
        .unwrap()
        .flatten()
        .map(|entry| entry.path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "patch"))
        .collect();
    patches.sort();
    assert!(patches.len() >= 2, "{:?}", patches);
    for patch in patches {
        let text = fs::read_to_string(&patch).unwrap();
        assert!(text.starts_with("Deliberate test bug"), "{}", patch.display());
        let output =
            Command::new("git").args(["apply", "--check"]).arg(&patch).current_dir(root).output().expect("git runs");
        assert!(
            output.status.success(),
            "{} does not apply: {}",
            patch.display(),
            String::from_utf8_lossy(&output.stderr)
        );
    }
}
