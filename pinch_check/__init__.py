"""Row rules, bipolar audit and readiness report for SG13G2 cell libraries."""
