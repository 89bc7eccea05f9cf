#!/usr/bin/env bash
# Edge contact case
set -u
cd "$(dirname "$0")/../../../.."
.venv/bin/python tests/cases/review/edge_contact/probe.py
