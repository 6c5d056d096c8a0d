// ============================================================================
// inventory.rs : the first release against signoff/ and its pending list
// ============================================================================

use std::path::Path;

#[test]
fn every_part_of_the_first_release_is_configured_or_pending() {
    let inventory = detox::inventory::read(Path::new("signoff")).unwrap();
    let problems = detox::inventory::problems(&inventory);
    assert!(problems.is_empty(), "{problems:#?}");
}

#[test]
fn missing_signoff_folder_fails() {
    assert!(detox::inventory::read(Path::new("tests/cases/absent")).is_err());
}
