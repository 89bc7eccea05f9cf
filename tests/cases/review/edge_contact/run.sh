#!/usr/bin/env bash
# Edge contact case
set -u
cd "$(dirname "$0")/../../../.."
"${BIN:-.venv/bin}/python" tests/cases/review/edge_contact/probe.py
